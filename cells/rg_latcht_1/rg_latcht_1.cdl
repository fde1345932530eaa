* rg_latcht_1: BiCMOS CML D-latch with tail current source (MOS-HBT cascode, paper Fig. 2(a)).
* Written by hand from the circuit; never derived from the layout.
* Transparent while CK > CKN: the data pair (HBT, bases D/DN) steers the tail current into the loads.
* Holding while CKN > CK: the cross-coupled HBT pair regenerates Q/QN.
* Clock pair and tail source are sg13_lv_nmos; the tail gate VB comes from rg_bias_1 on the Metal2 bias track.
* Sizes from docs/sizing.md (rulegrid size): I_tail 3.86 mA, swing 0.30 V, R_L 77.8 ohm.
* Pins: D DN (data, CML high level), CK CKN (clock, one emitter-follower shift below), Q QN, VB, VDD, VSS.
.SUBCKT rg_latcht_1 D DN CK CKN Q QN VB VDD VSS
* load resistors (VDD to the outputs)
RL1 VDD Q VSS rppd w=6.5u l=1.695u m=1
RL2 VDD QN VSS rppd w=6.5u l=1.695u m=1
* data pair: D high pulls QN low
QD1 QN D ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QD2 Q DN ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* cross-coupled hold pair
QH1 QN Q EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QH2 Q QN EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* clock pair
MC1 ED CK T VSS sg13_lv_nmos W=46u L=0.13u ng=46 m=1
MC2 EH CKN T VSS sg13_lv_nmos W=46u L=0.13u ng=46 m=1
* tail current source
MT T VB VSS VSS sg13_lv_nmos W=61.68u L=0.5u ng=16 m=1
.ENDS rg_latcht_1
