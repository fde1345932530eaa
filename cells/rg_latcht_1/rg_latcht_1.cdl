* rg_latcht_1: BiCMOS CML D-latch with tail current source (MOS-HBT cascode, paper Fig. 2(a)), drive _1.
* Written by hand from the circuit; never derived from the layout.
* Transparent while CK > CKN: the data pair (HBT, bases D/DN) steers the tail current into the loads.
* Holding while CKN > CK: the cross-coupled HBT pair regenerates Q/QN.
* Clock pair and tail source are sg13_lv_nmos; the tail gate VB comes from rg_bias_1 on the Metal2 bias track.
* The tail is 8 fingers of rg_bias_1's reference device (2 x 0.5 um).
* Sizes from docs/sizing.md (rulegrid size v2, drive _1): I_tail 1.090 mA, swing 0.300 V,
* R_L 275.2 ohm; HBT current at the fast corner 1.17 mA per emitter (ICMAX 3.5 mA).
* Pins: D DN (data, CML high level), CK CKN (clock, one emitter-follower shift below), Q QN, VB, VDD, VSS.
.SUBCKT rg_latcht_1 D DN CK CKN Q QN VB VDD VSS
*.PININFO D:I DN:I CK:I CKN:I Q:O QN:O VB:I VDD:B VSS:B
* load resistors (VDD to the outputs)
RL1 VDD Q VSS rppd w=2u l=1.98u m=1
RL2 VDD QN VSS rppd w=2u l=1.98u m=1
* data pair: D high pulls QN low
QD1 QN D ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QD2 Q DN ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* cross-coupled hold pair
QH1 QN Q EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QH2 Q QN EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* clock pair
MC1 ED CK T VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MC2 EH CKN T VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
* tail current source
MT T VB VSS VSS sg13_lv_nmos W=16u L=0.5u ng=8 m=1
.ENDS rg_latcht_1
