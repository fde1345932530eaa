# rulegrid

A generated BiCMOS current-mode-logic (CML) cell kit for the IHP SG13G2 130 nm SiGe BiCMOS open process.
Cells are written as symbolic layouts (devices on a grid, net stubs); the `rulegrid` tool (C++17, Boost Graph, Eigen)
places them, routes them on Metal1-Metal3 and writes GDS, LEF, Liberty and Verilog; a thin KLayout script places the
kit's SG13_dev PCells where the tool says. Every cell is checked with the kit's own DRC and LVS decks.

## On a fresh machine

The two commands (CI runs the second one through `.ci/run`):

```
make
make -j2 test
```

`make` builds the tool and every cell of the kit under `build/`; `make -j2 test` runs everything CI runs.
