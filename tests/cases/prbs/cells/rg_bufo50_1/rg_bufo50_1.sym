# Synthetic test input for tests/unit/test_prbs.cpp (floorplan widths only; not the real cell).
cell rg_bufo50_1
width 150
