* rg_latch_1: BiCMOS CML D-latch without tail current source (MOS-HBT cascode, paper Fig. 2(b)).
* Written by hand from the circuit; never derived from the layout.
* Two branches to ground: the clock nMOS of each branch is its own current source (I_branch = I_tail/2 at
* zero differential clock, paper Sec. III-B). Its gate level is set by the cell's own clock emitter followers
* and level-shift resistors (CK -> CE1 -> CKF, CKN -> CE2 -> CKFN); the follower sources are at VB.
* Transparent while CK > CKN: the data pair (HBT, bases D/DN) conducts. Holding while CKN > CK.
* Sizes from docs/sizing.md (rulegrid size, build/sizing/sizes.csv row rg_latch_1).
* Pins: D DN (data, HBT level), CK CKN (clock, HBT level, swing 0.45 V), Q QN, VB, VDD, VSS.
.SUBCKT rg_latch_1 D DN CK CKN Q QN VB VDD VSS
* clock emitter followers, level-shift resistors, follower current sources
QF1 VDD CK CE1 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QF2 VDD CKN CE2 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
RSH1 CE1 CKF VSS rppd w=3.5u l=4.81u m=1
RSH2 CE2 CKFN VSS rppd w=3.5u l=4.81u m=1
MF1 CKF VB VSS VSS sg13_lv_nmos W=30.84u L=0.5u ng=8 m=1
MF2 CKFN VB VSS VSS sg13_lv_nmos W=30.84u L=0.5u ng=8 m=1
* load resistors (VDD to the outputs)
RL1 VDD Q VSS rppd w=6.5u l=1.695u m=1
RL2 VDD QN VSS rppd w=6.5u l=1.695u m=1
* data pair: D high pulls QN low
QD1 QN D ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QD2 Q DN ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* cross-coupled hold pair
QH1 QN Q EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QH2 Q QN EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* clock nMOS, sources on VSS (no tail)
MC1 ED CKF VSS VSS sg13_lv_nmos W=6.03u L=0.13u ng=6 m=1
MC2 EH CKFN VSS VSS sg13_lv_nmos W=6.03u L=0.13u ng=6 m=1
.ENDS rg_latch_1
