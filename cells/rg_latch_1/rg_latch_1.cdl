* rg_latch_1: BiCMOS CML D-latch without tail current source (MOS-HBT cascode, paper Fig. 2(b)).
* Written by hand from the circuit; never derived from the layout.
* Two branches to ground: the clock nMOS of each branch is its own current source (I_branch = I_tail/2 at
* zero differential clock, paper Sec. III-B). Its gate level comes from the cell's own clock emitter followers
* through a divider: level-shift resistor (emitter to gate) and pull-down resistor (gate to VSS), which is
* also the follower's current path (CK -> CE1 -> CKF, CKN -> CE2 -> CKFN).
* Transparent while CK > CKN: the data pair (HBT, bases D/DN) conducts. Holding while CKN > CK.
* Sizes from docs/sizing.md (rulegrid size, build/sizing/sizes.csv row rg_latch_1).
* Pins: D DN (data, HBT level), CK CKN (clock, HBT level, swing 0.45 V), Q QN, VB (feed-through), VDD, VSS.
.SUBCKT rg_latch_1 D DN CK CKN Q QN VB VDD VSS
* clock emitter followers, level-shift resistors, pull-down resistors
QF1 VDD CK CE1 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QF2 VDD CKN CE2 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
RSH1 CE1 CKF VSS rppd w=2u l=6.985u m=1
RSH2 CE2 CKFN VSS rppd w=2u l=6.985u m=1
RPD1 CKF VSS VSS rppd w=2u l=7.665u m=1
RPD2 CKFN VSS VSS rppd w=2u l=7.665u m=1
* load resistors (VDD to the outputs)
RL1 VDD Q VSS rppd w=2u l=1.87u m=1
RL2 VDD QN VSS rppd w=2u l=1.87u m=1
* data pair: D high pulls QN low
QD1 QN D ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QD2 Q DN ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* cross-coupled hold pair
QH1 QN Q EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QH2 Q QN EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* clock nMOS, sources on VSS (no tail)
MC1 ED CKF VSS VSS sg13_lv_nmos W=1.7u L=0.13u ng=2 m=1
MC2 EH CKFN VSS VSS sg13_lv_nmos W=1.7u L=0.13u ng=2 m=1
.ENDS rg_latch_1
