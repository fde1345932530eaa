* rg_sel2_1: BiCMOS CML 2:1 selector, select on the nMOS pair (reference paper, selector of the 2:1 MUX).
* Written by hand from the circuit; never derived from the layout.
* Z = A while S > SN, Z = B while SN > S. Upper level: HBT pairs on A/AN (on EA) and B/BN (on EB), CML level;
* lower level: the nMOS select pair on S/SN, one emitter-follower shift below (the clock followers of the MUX).
* Sizes from docs/sizing.md (rulegrid size v2, row rg_sel2_1, 2x stage): I_tail 1.907 mA, swing 0.300 V,
* R_L 157.3 ohm; HBT current at the fast corner 2.05 mA per emitter (ICMAX 3.5 mA); the tail is 14 fingers of
* rg_bias_1's reference device.
* Pins: A AN B BN (CML level), S SN (follower level), Z ZN (CML level), VB, VDD, VSS.
.SUBCKT rg_sel2_1 A AN B BN S SN Z ZN VB VDD VSS
*.PININFO A:I AN:I B:I BN:I S:I SN:I Z:O ZN:O VB:I VDD:B VSS:B
* load resistors (VDD to the outputs)
RL1 VDD Z VSS rppd w=3.5u l=1.98u m=1
RL2 VDD ZN VSS rppd w=3.5u l=1.98u m=1
* pair of input A (selected while S high): A high pulls ZN low
QA1 ZN A EA VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QA2 Z AN EA VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* pair of input B (selected while SN high): B high pulls ZN low
QB1 ZN B EB VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QB2 Z BN EB VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* select pair
MS1 EA S T VSS sg13_lv_nmos W=20.68u L=0.13u ng=22 m=1
MS2 EB SN T VSS sg13_lv_nmos W=20.68u L=0.13u ng=22 m=1
* tail current source
MT T VB VSS VSS sg13_lv_nmos W=28u L=0.5u ng=14 m=1
.ENDS rg_sel2_1
