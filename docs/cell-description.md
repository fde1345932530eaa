# Cell description (`cells/<cell>/<cell>.desc`)

One small YAML file next to each cell's symbolic source. It says what the benches need and cannot derive
from the cell's hand CDL (pins, devices), its Verilog model (function) or its LEF (area). Read by the
current-budget bench (`bench/budget/`), the characterizer (`bench/char/`, README there) and the layout damage
tests (`scripts/checks/damage.py`). The characterizer checks it against the CDL: every CDL pin described, every
described pin in the CDL (an error names the file and line).

| key | meaning |
|---|---|
| `cell` | the cell name (= GDS top cell, CDL subcircuit, Verilog module) |
| `kind` | `latch`, `dff`, `comb`, `mux` (half-rate 2:1 MUX: two data pairs, one re-timed by an internal latch; read by bench/char), `buffer`, `bias`, `term` |
| `clock` | sequential cells: the clock pin (its pair from `pins`) |
| `pins` | every CDL pin: `dir` (`input`, `output`, `bias`, `power`, `ground`); a bias pin may add `direction` (`input`, the default: a tail gate on the VB track; `output`: the cell drives the track, as rg_bias_1 does); the Liberty's `pg_pin` direction comes from it, and `make pindir-check` holds it equal to the other views (docs/pin-directions.md); signal pins name their differential `pair` and `level`: `hbt` (high = VDD, low = VDD - swing) or `follower` (one emitter-follower shift below the hbt level); optional `swing_mV` where the pin's driver swings other than the cell's `swing_mV` (clock pins: the MOS-input swing) |
| `swing_mV` | stated single-ended swing at typ (the characterizer's swing target at typ and fast; slow: `make ft` hbt_switch_swing) |
| `fanout` | fanouts characterized; the characterizer's bit-pattern load is the largest x the input capacitance; each gets a toggle sweep |
| `benches` | which benches apply: `logic` (bits, swing, arcs, setup/hold for latch/dff/mux), `toggle` (latch, dff: divide-by-2; mux: the data-rate sweep), `dc` |
| `kit_nearest` | the kit's nearest sg13g2_stdcell cell for the README figure table (`make figures`, bench/char/figures.py): `{cell: sg13g2_xor2_1, pins: {A: A, B: B}, output: X}` (our input pin -> its input pin, its output pin), or a list of such entries (a buffer beside sg13g2_buf_1 and sg13g2_buf_16) |
| `latched` | `mux` cells: the data input the internal latch re-times (shown on the output while the clock is high; the other data input passes while it is low) |
| `resistance_ohm`, `tolerance_pct` | `dc` cells: the stated value per input pin (to VDD) and its tolerance |
| `dc_tail` | bias cells, one line: `{device: MR, vds_V: [..], current_uA: x, tolerance_pct: y}`: the characterizer's DC test drives one finger of that CDL nMOS from the bias output, drains at `vds_V` (moving with VDD), VDD x 0.9/1.0/1.1, every corner; each current within x +- y % |
| `row` | bias cells, one line: `{fingers: n, length_um: x, segments: k}`: the characterizer's row bench hangs n one-finger copies of the `dc_tail` device evenly on x um of the VB track (k RC sections: the template's track width, the kit's Metal2 sheet resistance from libs.tech/parasitics, bench/wirecap's capacitance), the bias cell at one end; it reports the VB drop to the far end, near/far tail current (each within the `dc_tail` tolerance), VB output resistance, start-up, and how many of each sized cell those n fingers are |
| `load` | `{cell: c, pin: P}`: one fanout is the input pair P of cell c (its hand CDL), e.g. rg_bufclk_1 drives rg_dff_1.CK |
| `load_ohm` | a resistor from each output to VDD (an off-chip load), e.g. rg_bufo50_1's external 50 ohm |
| `back_termination_ohm`, `tolerance_pct` | the stated on-chip output resistance of each output and its tolerance (with `load_ohm`) |
| `damage` | layout damage tests, one line (`damage: {contact: [..], ...}`): `contact`, `inputs`, `xcouple` lists of access points (`INST.TERM` of the .access sidecar) to cut; the label swaps of `inputs` and `clockdata` come from `pins` and `clock` |

Characterizer input levels (bench/char): `hbt` pins are driven at VDD / VDD - swing (the pin's `swing_mV`, else
swing_hbt of build/sizing/budget.csv), `follower` pins at the output of the sizing's clock follower driven at VDD /
VDD - swing (the pin's `swing_mV`, else swing_mos); it handles one data pair and one output pair for `latch` and
`dff`, any number for combinational cells.

Keys are added here when a bench needs them; a key no bench reads is not written.
