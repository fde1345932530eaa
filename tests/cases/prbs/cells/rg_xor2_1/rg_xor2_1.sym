# Synthetic test input for tests/unit/test_prbs.cpp (floorplan widths only; not the real cell).
cell rg_xor2_1
width 81
