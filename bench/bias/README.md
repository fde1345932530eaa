# rg_bias_1 bench (issue 9)

`make bias` simulates rg_bias_1's hand CDL (`cells/rg_bias_1/rg_bias_1.cdl`) with the kit's models
(`bias.py`, one ngspice process per run, one thread each, `BIAS_JOBS` in parallel) and writes `build/bias/`;
`make bias-update` copies `bias_tail.csv`, `bias_summary.csv` and `report.md` into `results/` (committed).
`rulegrid size` reads `results/bias_summary.csv` and `results/bias_tail.csv`: every tail and follower current
source of the kit is a number of fingers of the reference device MR, carrying the current measured here.

## The circuit
A PTAT current dVbe/R into a copy of the tails: QO (Nx=8, fed by RO) and QX (Nx=10) run at a current-density
ratio of about 9, so V(O) - V(D) = VT ln 9 (57 mV at 27 C) across RA sets the current of MR (2 fingers of
2 x 0.5 um, the tails' finger). VB, MR's gate, is the only high-impedance node: VB up -> D down -> QX
conducts less -> more of RH's current flows into the diode QH -> its mirror QY pulls VB down. RS takes a nearly
constant current out of RH's so that MR's current falls slightly with VDD and cancels part of the tails' own
rise (their drain voltage follows VDD). No zero-current state (VB = 0 leaves MR off, D rises, QX takes RH's
current, RJ pulls VB up). Every device stays within a Vbe of VSS: Vce <= 0.8 V, Vgs = VB < 0.9 V.

Why PTAT and not Vbe/R: a Vbe/R current over rppd falls at slow, where Vbe drops with temperature (85 C) and
rppd rises (res_wcs); a PTAT current over rppd rises by a few % at both slow (85 C) and fast (res_bcs), so
the corners sit on the same side of typ and the midpoint centres them (table above: typ lowest, slow and fast
a few % higher).

## Runs and checks (`bias.py --check`, in `make bias-check`)
- Tail current per finger against corner (typ/slow/fast as everywhere), VDD x 0.9/1.0/1.1 and the tail's drain
  voltage 0.4-2.6 V. **Spread**: tails whose drain sits at 0.9/1.1/1.3 V at nominal VDD (the latch range of the
  stack benches) and moves with VDD: within +-`tail_tolerance` (budget.csv, 10 %) of the midpoint: measured
  **+-7.6 %** (125.9-146.5 uA per finger, midpoint 136.2 uA).
- **Start-up**: VDD ramp 0 -> VDD in 1 ns with 1 and 64 tail copies of 16 fingers (1024 fingers, about 140 mA of
  tails): the current after start-up equals the DC operating point within 1 %, at every corner.
- **Ringing**: peak-to-peak tail current after settling and after a 100 uA kick into VB below 0.2 % of DC.
- **Output resistance** of VB: the kick's step / 100 uA: 150-210 ohm; AC |Z| flat to 1 GHz (report.md).
- `make bias-damage-check`: RA twice as long; the regenerated summary must differ from the committed one
  (midpoint 136 -> 81 uA). `make stacks-bias-damage-check` runs the latch stack with that damaged bias and
  passes only if the tail-current check names MT.

## How many cells one bias cell serves
DC: the tails' gates draw no current; tested stable and self-starting with 1024 tail fingers (64 cells of 16
fingers: 64 rg_latcht_2 or 128 rg_latcht_1 tails, about 140 mA). The practical limit is the VSS drop between the
bias cell and a tail: 1 mV of VSS difference shifts a tail by about 0.7 % (gm/I of the tail at VB), so keep
the VSS drop along a bias domain under about 3 mV (a few % of the +-10 % budget). Supply: 2.27 mA (6.9 mW) at typ.

Wall time on 2 cores (`taskset -c 0,1 make bias`): about 10 s.

## Typ delivers 3.4 % less than the sizing's nominal (the tail row of UNMET.md)
`rulegrid size` takes the tails' design current per finger from the midpoint of this bench's spread
(`i_finger_mid_ua`, 136.2 uA) and sizes every load resistor from it (R_L = swing / I). The spread is not centred
on typ: typ is the lowest corner (131.6 uA at nominal VDD and a 1.1 V tail drain), slow (85 C) and fast (res_bcs)
both deliver more (136.3 / 142.8 uA), because this is a PTAT current over rppd and both corners raise it. So every
cell's typ swing was 2-3 % below its stated figure (1.6-4.0 % measured on the extracted cells). The sizing now aims
each load 1.05 x above the stated swing (`swing_aim_factor`, docs/sizing.md), which covers this offset and the 99 %
steering; the tail current itself still sits 3.4 % under the midpoint at typ (UNMET.md). Trimming the reference
cannot fix that on its own, measured with
variants of the hand CDL (`bias.py --bias-cdl <copy>`):
- RA 1.5 -> 1.45 um: typ 134.8 uA, spread 128.9-150.1 (+-7.6 %, midpoint 139.5); RA 1.43 um: typ 136.2 uA (the
  nominal), spread 130.2-151.5 uA: +11.2 % above the nominal at fast, VDD + 10 % (the issue's +-10 % missed), and
  the midpoint the sizing reads moves to 140.8 uA, so `rulegrid size` lowers every R_L by 3.3 % and the swing
  shortfall returns. A trim scales all corners alike (+-7.6 % around the midpoint, typ 4.4 % above the bottom
  and 11.3 % below the top, whatever RA).
- Without RS (no VDD compensation) the spread grows to +-13 %.
- A reference whose typ sits mid-spread needs slow and fast on opposite sides of typ; with rppd's +-10 % sheet
  spread (res_bcs/res_wcs) and the tails' own drain-voltage spread (+-2.4 % over 0.9-1.3 V) that exceeds +-10 %.
- Any change of this bench's summary moves the sizing: the 0.01 uA of the three-piece RO already changed a
  figure of sizes.csv's current column; a 0.06 % change moved nMOS pair widths (11.82 -> 11.76 um) in every CDL.
The fix that holds the +-10 % and meets the swings is in the sizing (R_L from the typ current at the design
drain voltage rather than the midpoint: +3.5 %, e.g. rg_latcht_1's 275.2 -> about 285 ohm), which re-sizes every
cell's CDL and layout: a decision for the lead, not made here. UNMET.md carries the row.
