# The current (electromigration) check: `make em CELL=x`

`scripts/em/em.py` reads the final GDS (`build/cells/x/x.gds`) with KLayout and checks every wire and
every contact/via cluster of every net against that net's current budget and the kit's current limits.
It does not trust the router: it finds the nets, the current paths and the widths from the geometry alone.

## Inputs

| input | from |
|---|---|
| geometry | `build/cells/x/x.gds` (whole hierarchy, the kit's PCells included) |
| net names | pin labels (text, datatype 25) and the `access` lines of `build/cells/x/x.access` (device terminals) |
| budget | `build/cells/x/x.budget`, lines `<net> <mA>` and `<device>.<terminal> <mA>` (bench/budget/budget.py: the largest average terminal current of the net at the fast corner, VDD + 10 %); `EM_BUDGET_x=file` overrides |
| limits | `rulegrid template` (`em_<layer>_narrow_ma`, `_wide_from`, `_ma_per_um`, `em_<cut>_ma_per_cut`), from `tech::current_limits()` in `src/tech/technology.hpp` (the one table the router also uses) |

The limits are the kit's (SG13G2_os_process_spec.pdf section 2.15, 11 years at 105 C; ../shared/kit-notes.md):
Metal1 0.36 mA up to 0.36 um wide, 1 mA/um above; Metal2/Metal3 0.6 mA up to 0.3 um, 2 mA/um above;
Contact 0.3 mA, Via1/Via2 0.4 mA per cut.

## What is checked, and why

1. **Nets from geometry.** Metal1-Metal3 shapes are nodes; shapes touching on one layer, and cuts (Via1,
   Via2) joining the metal below and above, connect them. Cont reaches no modelled layer below (Activ is
   not a conductor of one net: a MOSFET's source and drain share it), so nets are metal nets. A net is
   named by the labels and access points on it; two names on one net is reported as a SHORT; a net
   without a budget line, or a budget line without a net, fails.
2. **Current path.** A shape carries DC current only if it lies between two terminals (a label, an access
   point, a device contact inside a PCell). Dead-end stubs and dead-end blocks (a contacted guard ring
   hanging off VSS at one point, a ring of metal) are pruned (leaf pruning plus biconnected blocks).
3. **How much can pass through a shape.** A pin label or a rail can supply the whole budget I; a device
   terminal (access point) its own `<device>.<terminal>` budget line when there is one (a gate contact ~0),
   else I (terminal lines of terminals without an access point, tied straight to a rail, name no node); a device strip:
   the k contact strips (fingers) of one PCell on the net share the device's current, I / k each (a MOS
   finger, a resistor head). Removing a shape splits the net into sides; at most (sum of the sides'
   terminal capacities, less the largest) can pass it, capped at I. A shape on a loop gets I.
   So a finger's stub to a drain bar needs only the finger's share, the bar's end needs all of I.
4. **Rails.** The rail shapes (the sidecar's `rail` records) are fed by the block's power grid along their
   whole length (docs/template.md, power recipe), so they are supply terminals here; the line reports the
   rail width and what it carries at the limit, and the row's current against it is the power recipe's check.
5. **Device strips.** A MOS or resistor PCell strip (its Metal1 over a row of contacts) carries current along
   itself only up to where routed metal or a routed via takes it off: at most share x (longest stretch of the
   contact row not under an exit) / (contact row length). A resistor head under a full row of Via1 carries
   almost nothing along itself; a MOS finger left at its end carries its whole share.
   A routed shape lying on a device's own metal (a pad on an HBT strap or a resistor head, with cuts on it)
   is bounded the same way: the current comes up from the device metal and leaves through the cuts.
   With `--placement` and `--sym` (mk/em.mk passes both) a PCell instance is known by its device name, and
   its strips carry that device's own terminal budget on the net (shared over its strips), not the net's.
6. **Wires.** The path metal of each layer (routed shapes and the MOS/resistor PCell strips) is merged;
   where a shape may pass current i above the narrow limit, every width there (KLayout width check,
   projection metrics, both edges on that shape) must be at least i / (mA per um). Metal within 0.10 um of
   a cut (its enclosure and end caps) is not a wire. Parallel strands are not added up: draw one wide wire.
7. **Cuts.** Routed cuts are grouped into clusters: the cuts of one layer that join the same metal
   polygon below and the same above (for Cont: the same Metal1 polygon and the same Activ/GatPoly
   polygon). A cluster passing i needs ceil(i / per-cut limit) cuts. A PCell's contacts are grouped by
   the PCell's own strips and each strip's contacts must carry its share; a contact bar counts as the
   number of minimum contacts (0.16, space 0.18) that fit on it.
8. **HBTs.** The npn13G2 PCell's contacts are the kit's device, rated as a whole by ICMAX (3.5 mA per
   emitter, with the PCell's own strap and contacts), which bench/budget's budget-check enforces on the
   simulated currents; em does not count them (an HBT PCell is recognised by its emitter windows, layer
   33/0). Its straps and plates are PCell terminal metal: checked for the lateral part only (below).

## PCell terminal metal (the lead's decision, 09:55)

A PCell's terminal metal (an HBT's collector or base strap, its emitter plate, a MOS finger strip, a resistor
head) and a routed pad drawn on it take their current from the device's contacts beneath and hand it to the
vias on them. Where a via sits over the contacts, the current crosses the metal vertically, over a length of a
few tenths of a micron: it is not a wire carrying the terminal's budget along itself, and the kit's rating of
the device covers that metal (npn13G2 Nx=1 is rated to ICMAX 3.5 mA with its 1.85 um collector strap; asking
for 2.04 um of routed Metal1 on that strap for 2.04 mA, as em did before, asks for more metal than the device
has and than the kit requires). What does run along the metal is the current collected from contacts that
lie beyond the last via: that part is a wire. So em checks PCell metal, and routed metal lying on it, for the
lateral part only: `lateral_bound` (device metal: share x longest stretch of the contact row not under an exit
/ contact row length) and `landing_pad_bound` (a routed pad on device metal or over an entry cut array: the
same over the pad's entry), applied to every PCell, HBTs included. A strap whose vias are moved to one end
therefore fails (checked by hand on rg_latcht_2: the Via1 row on QD1's collector pad cut down to its leftmost
cut gives `WIRE QN Metal1: 0.635 um wide ... up to 1.585 mA can pass here (needs 1.585 um)` and `CUTS QN Via1:
1 cut(s) ... (needs 6)`). Both damaged copies (`cut`, `wire`) of every cell are still caught (below).

The same reasoning sized the HBT emitter's Metal3 pad (src/placement/device_access.cpp): the current comes up
through the Via2 array spread along the plate and leaves where the route meets the pad, possibly at its end,
so the pad is a wire for what runs along it. It is now as wide across as the route the emitter's budget needs
(e.g. 2.73 um, 7 tracks, for rg_bufdat_1's 5.33 mA), and the generator counts that width in the terminal's
capacity, so the router's check and em agree (before: a 1.13 um pad, 2.26 mA, accepted by the router because
it counted the Via2 cuts only).

## Damaged copies (each must make em fail)

`scripts/em/em_damage.py` (the copy keeps the hierarchy): `cut` removes cuts from the routed array with the
least spare capacity until it is one cut short (exactly one cut when the array is exactly as large as its
current needs; an array with spare cuts does not fail on losing one, rightly); `wire` cuts a notch along one
edge of the routed wire with the least spare width, leaving it about 0.01 um narrower than its current needs.
On template's budget-routed rg_term50_1 (6.55 mA on P/N, read from its worktree): em passes (Via1 48 cuts
where 17 are needed, Metal2 3.65 um where 3.27 are needed); `cut` (48 -> 16 Via1) and `wire` (Metal2 3.65 ->
3.26 um) are both caught. `make em-damage CELL=x` runs both on a
cell; `make em-case` runs the check and both damages on the hand-made layout `tests/cases/em/` (a 4 mA net
with exactly 4.0 um of Metal1, exactly 10 Via1 cuts and 2.1 um of Metal2, plus a dead-end stub and a
dead-end ring that must not be flagged).

## Today's cells (before template v2)

With a trial budget of 3.9 mA on Q, QN, ED, EH, T, VDD, VSS (not the design helper's budget) rg_latcht_1 fails
with 93 violations: 0.21 um Metal2/Metal3 and single Via1/Via2 cuts on every branch, the 0.21 um Metal1 drain
bars, the 1.26 um rails, the tail device's 0.16 um source/drain strips (0.43-0.49 mA share each with
ng=16), and 3.9 mA > ICMAX 3.5 mA through the data and hold HBTs (Nx=1).
(`EM_BUDGET_rg_latcht_1=<file> make em CELL=rg_latcht_1`.)

## On main at 09:20 (cells routed for their budgets)

`make -k em-<c> em-damage-<c>` for the 10 layout cells that build: rg_and2_1, rg_bufclk_1, rg_dff_1, rg_latcht_1,
rg_mux2_1, rg_sel2_1, rg_term50_1, rg_xor2_1 PASS, and each of their 16 damaged copies (cut, wire) is caught.
Two FAIL, each on the Metal3 pad (1.13 um, 2.26 mA) over a follower's emitter plate: rg_bufdat_1 Z/ZN (5.33 mA,
of which 4.24 mA runs along the pad to where the outgoing wire meets it) and rg_bufo50_1 E (2.33 mA along the
pad). The router accepted both; em says the pad is too narrow for the current running along it.
The wire damage notches the tightest wire spot that lies off PCell metal and away from pin labels and access
points (the whole edge, else a 1 um stretch of it).

## Branch template at 10:15 (emitter pads sized for their current, thin branches join once, PCell metal lateral)

`rm -rf build/cells; make -k -j3 cells` then `make -k em-<c> em-damage-<c> lvs-<c>` for the 11 layout cells that
build (rg_bias_1 stops in the generator on its own budget: RO.A 2 Via1 cuts 0.8 < 1.60 mA, RO.B VDD tie 0.96 <
1.60 mA, iface's): em PASS on rg_and2_1, rg_bufclk_1, rg_bufdat_1, rg_bufo50_1, rg_dff_1, rg_latcht_1,
rg_latcht_2, rg_mux2_1, rg_sel2_1, rg_term50_1, rg_xor2_1; all 22 damaged copies (cut, wire) caught; `make
em-case` passes and catches its two; LVS matches on all 11.

Open at 10:38 (branch template, commit after "views-update (LEFs of the re-routed cells)"): `make drc-sheet
CHECK_CELLS="<the 11 cells above>" DAMAGE_CELLS=rg_latcht_1` (one kit DRC run, 479 s at --mp 2) finds one M2.b
marker (0.17 um same-net gap) in rg_mux2_1, at (48.195-48.365, 14.105-14.425): net LN's one-track branch to its
base starts on RLL2's Metal2 pad and runs up column 114 beside the trunk's 3-track square. Every other cell and
arrangement on the sheet is clean. Forbidding that step (a branch beside a square only as its first step off the
tree) re-routes LN/L through Metal1 under RLL1/RLL2's own head metal, which em then flags as a second path
(0.21 um Metal1, up to 1.167 mA): the router does not yet know a PCell's own metal as the net's metal.

## Device contact clusters carry their own terminal only (lead, 10:50)

A Cont cluster inside a PCell (a resistor head, a MOS strip) leads into that device alone: the current through it is
that terminal's own current (its budget line, shared over the device's strips on the net), never current of the net
passing on to another device. The flow bound of such a cluster is therefore capped at the terminal's capacity.
Found on rg_mux2_1 with its load resistors one row up (heads tied straight to the VDD rail): the net-flow bound let
2.04 mA "pass" a head whose resistor carries 1.17 mA. Both damaged copies of every cell are still caught.

## One terminal, one source; a bias cell's own current on VB (bias4, 12:20)

Found on rg_bias_1 (the reference's collector and resistor-head branches): a device terminal's current was counted
twice on its side of a cut, once at the device's contacts (its strips, capped at the terminal's budget) and once at
its access point (capacity = the terminal's budget line), so a one-cut branch to QX's 0.230 mA collector "could
pass" 0.461 mA and RA's 0.266 mA head 0.533 mA. The current enters through the contacts and leaves the PCell through
the access point: the access point passes it on and is no second source. `em.py` now gives an access point no
capacity of its own when the contacts of its device on that net are in the graph (a label, a rail and an access
point whose device has no modelled contacts keep theirs). Every cell's em still passes; `make em-damage` on
rg_bias_1, rg_latcht_1 and rg_bufdat_1 still catches both damages.

A bias net whose own devices carry current (rg_bias_1: RJ feeds QY's collector, 0.687 mA at fast) used to run it
along the 0.21 um template track between the two places its route met the track. The generator now joins such a
net to its track at one node (under the pin label) and draws the track inside that cell as wide as the current
needs on Metal2 (0.35 um for 0.687 mA; its ends stay 0.21 um for two track pitches so neighbours keep the
template's clearance). Only a bias pin whose budget exceeds Metal2's narrow limit is affected (rg_bias_1).
