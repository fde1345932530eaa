# The q = 4 PRBS macro: extracted run and the OpenROAD side-by-side (issue 13 items 4 and 5)

Code: bench/prbsx/ (label_nets.py, xrun.py, cdl2v.py, openroad.tcl, openroad.sh), mk/prbsx.mk. Results committed in
bench/prbsx/results/ (short text/JSON; no waveforms). Every number below was printed by the command named beside it,
on this machine (8 cores shared by 8 helpers, load 17-19: wall times are long).

## How the macro is extracted, and why this way

**klayout-pex 2.5D, mode CC, on the whole merged macro, flattened** (`make prbsx-pex`):

1. `bench/prbsx/label_nets.py` writes a copy of `build/prbs/q4/rg_prbs7_q4_macro.merged.gds` (the output of
   `make macro Q=4`) with one pin text (datatype 25) per net of the macro CDL, placed on one of the net's cell pins
   (DEF placement + cell LEF; the script stops if the point is not on drawn metal of that layer). The routed top only
   carries its port texts, so without this the nets between cells come out as `$N` and nothing can be read back by
   name (the lane outputs, VB0/VB1, the MUX outputs).
2. It writes the top **flattened** (`--flatten`). On the hierarchical layout kpex measured the capacitances on the
   flattened geometry but wrote them into the top `.SUBCKT` by flat net ids (`$N`) of nets that live inside the
   cells' subcircuits: 600 of 1462 capacitors (1683 of 4969 fF) hung on nodes that connect to nothing. On the flat
   layout every capacitor lands on a device node (checked: xrun.py fails on a node it cannot name, and the Vce of
   every HBT of the netlist is read back by its node names).
3. kpex (build/venv, `--2.5D --mode CC --threads 2`) against the macro's LVS reference. kpex's own LVS says "don't
   match" (its runset does not merge multi-finger nMOS, docs/extraction.md); the project's gate is `make macro-lvs`
   (MATCH). The netlist keeps the cells' own pin texts: a net comes out as e.g. `A|AN|B|Q|s0`; xrun.py names it by
   the one macro net in it (two macro names on one net, or one name on two nets, stops it: a short / an open).

Why not per-cell extraction plus extracted macro wiring: the per-cell netlists (make pex) miss the coupling between
the macro's Metal4/Metal5 routes and the cells' Metal1-Metal3 below them, and joining the two extractions would
count the pin metal twice. RC mode is not available (kpex stops on npn13G2 cells, kit-notes), so there is **no wire
resistance** in either way: long Metal4/Metal5 routes (12 mm of wire) are capacitance only. This is the main
limit of these figures.

Cost: kpex on the flat q = 4 macro **1466 s wall, 1308 s user, 4.3 GB** (`/usr/bin/time` around the kpex call;
the hierarchical run took 983 s). That is over the 4-minute budget of a CI check, so the extracted check is a
developer command only (no CI target; the brief's condition was < 4 min on 2 cores).

## Simulation (`bench/prbsx/xrun.py`)

ngspice 45, the kit's corner libraries, VDD from build/sizing/budget.csv (3.05 V typ, x 0.9 slow), an ideal
differential clock at CK/CKN (swing 0.45 V, edges min(10 ps, T/10)), no INIT (the start-up brings the macro to the
sequence), as `prbs/macro_spice.py` does for the schematic. Pass = after 16 clocks each lane's next 32 bits equal the
reference LFSR (macro_spice.reference(), = prbs/ref_lfsr.v) at one shift, lane 1 - lane 0 = the Icarus proof's shift
difference, and every HBT's Vce stays below vce_limit (1.6 V). Also printed: how long each lane stays on the sequence
past the 32 bits (to the end of the run), supply current (averaged after the warm-up), power per lane = total / 2.
Damaged copy: `--damage-tap` moves u_x0's A input pair from s3/sn3 to s4/sn4 **in the extracted netlist** (the
devices of u_x0 found as the group joined by its own unnamed nets that touches s3, s6 and x0): it must FAIL.

RESULTS_PLACEHOLDER
