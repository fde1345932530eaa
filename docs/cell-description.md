# Cell description (`cells/<cell>/<cell>.desc`)

One small YAML file next to each cell's symbolic source. It says what the benches need and cannot derive
from the cell's hand CDL (pins, devices), its Verilog model (function) or its LEF (area). Read by the
current-budget bench (`bench/budget/`), the characterizer (`bench/char/`, README there) and the layout damage
tests (`scripts/checks/damage.py`). The characterizer checks it against the CDL: every CDL pin described, every
described pin in the CDL (an error names the file and line).

| key | meaning |
|---|---|
| `cell` | the cell name (= GDS top cell, CDL subcircuit, Verilog module) |
| `kind` | `latch`, `dff`, `comb`, `buffer`, `bias`, `term` |
| `clock` | sequential cells: the clock pin (its pair from `pins`) |
| `pins` | every CDL pin: `dir` (`input`, `output`, `bias`, `power`, `ground`); signal pins name their differential `pair` and `level`: `hbt` (high = VDD, low = VDD - swing) or `follower` (one emitter-follower shift below the hbt level) |
| `swing_mV` | stated single-ended swing at typ (the swing check's target at typ and fast; slow: `make ft` hbt_switch_swing) |
| `fanout` | fanouts characterized; the largest is the bit-pattern load (x the input capacitance); each gets a toggle sweep |
| `benches` | which benches apply: `logic` (bits, swing, arcs, setup/hold for latch/dff), `toggle` (latch, dff), `dc` |
| `resistance_ohm`, `tolerance_pct` | `dc` cells: the stated value per input pin (to VDD) and its tolerance |
| `damage` | layout damage tests: `contact`, `inputs`, `xcouple` lists of access points (`INST.TERM` of the .access sidecar) to cut; the label swaps of `inputs` and `clockdata` come from `pins` and `clock` |

Input levels: `hbt` pins are driven at VDD / VDD - swing_hbt, `follower` pins at the sizing follower's output for
VDD / VDD - swing_mos (build/sizing/budget.csv); the characterizer handles one data pair and one output pair for
`latch` and `dff`, any number for combinational cells.

Keys are added here when a bench needs them; a key no bench reads is not written.
