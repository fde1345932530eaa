# Synthetic test input for tests/unit/test_prbs.cpp (floorplan widths only; not the real cell).
cell rg_dff_1
width 207
