# Parasitic extraction (issue 5)

`make pex CELL=x` runs klayout-pex (`kpex`, installed by `make venv` into `build/venv` from requirements.txt)
on `build/cells/x/x.gds` with the cell's CDL as schematic, engine **2.5D, mode CC** (coupling capacitances to
every neighbour and to VSS, no wire resistance), `--threads 2`, and writes `build/cells/x/x.pex.spice`: one
flat `.SUBCKT x` with the kit's devices as X subcircuit calls (sg13_lv_nmos per finger, npn13G2, rppd/rsil) and
the extracted capacitors. It simulates in ngspice with the kit's corner libraries (`scripts/pex/pex.sh`,
about 20 s for rg_latcht_1).

- **RC mode does not work on HBT cells in this kit**: kpex stops on any cell that holds an npn13G2 (layer
  EmWind 33/0 is not in its technology). Every cell with an HBT is extracted in CC mode; RC mode is only
  usable on cells without an HBT (none of the CML cells).
- kpex runs its own LVS first. Its runset does not merge the fingers of a multi-finger nMOS (CDL `W=6.03u
  ng=6` against six 1.005 um devices) and logs "Netlists don't match" for a cell that the kit LVS (`make lvs
  CELL=x`) matches; the netlist it writes is still complete. The project's LVS is the gate: the latch benches
  extract only a layout with `build/cells/x/lvs.ok`, and `pex.sh` checks that the extracted subcircuit carries
  every pin of the CDL.
- Substrate: kit-notes say kpex adds a `sub!` port. kpex 0.6.12 here wrote no such port for rg_latcht_1 (the
  substrate terminals are VSS); the benches tie any `sub!`/`SUB` port to VSS if one appears.
- Magic extracts npn13G2 wrongly in this kit (kit-notes): do not use it for HBT cells.

- A CDL pin that no device touches (a feed-through such as rg_term50_1's VB track) is not exported by kpex;
  `pex.sh` adds it to the port list (its extracted capacitors stay). Any other missing pin fails.

Benches on the extracted netlist: the characterizer, `bench/char/README.md` (`make char CELL=x`, `make char-ci CELL=x`).
