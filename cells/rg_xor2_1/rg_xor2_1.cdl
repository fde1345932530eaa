* rg_xor2_1: BiCMOS CML 2-input XOR with a level-shifting emitter follower on the lower input (B).
* Written by hand from the circuit (reference paper, section on selector, XOR and AND gates); never derived from the layout.
* Z = A xor B. Upper level: two HBT pairs on A/AN (CML level); lower level: the nMOS pair on BF/BFN, B/BN
* shifted down one Vbe by the cell's own emitter followers QF1/QF2 (not shared, paper).
* B high: the current flows through E1 and Z = not A; B low: through E2 and Z = A.
* Sizes from docs/sizing.md (rulegrid size v2, row rg_xor2_1, drive _1): I_tail 1.090 mA, swing 0.300 V, R_L 275.2 ohm,
* HBT current at the fast corner 1.28 mA per emitter (ICMAX 3.5 mA); followers 1.190 mA each (Nx=1, sized for
* the lower pair's gates and wire); the tail is 8 fingers, each follower source 8 fingers, of rg_bias_1's reference device.
* B/BN must swing the MOS swing (0.45 V) to steer the lower pair fully.
* Pins: A AN B BN (CML level), Z ZN (CML level), VB, VDD, VSS.
.SUBCKT rg_xor2_1 A AN B BN Z ZN VB VDD VSS
*.PININFO A:I AN:I B:I BN:I Z:O ZN:O VB:I VDD:B VSS:B
* load resistors (VDD to the outputs)
RL1 VDD Z VSS rppd w=2u l=1.98u m=1
RL2 VDD ZN VSS rppd w=2u l=1.98u m=1
* upper pair on E1 (B high): A high pulls Z low
QA1 Z A E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QA2 ZN AN E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* upper pair on E2 (B low): A high pulls ZN low
QA3 ZN A E2 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QA4 Z AN E2 VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* lower nMOS pair on the shifted B
MB1 E1 BF T VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MB2 E2 BFN T VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
* tail current source
MT T VB VSS VSS sg13_lv_nmos W=16u L=0.5u ng=8 m=1
* input emitter followers on B/BN and their current sources
QF1 VDD B BF VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QF2 VDD BN BFN VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
MF1 BF VB VSS VSS sg13_lv_nmos W=16u L=0.5u ng=8 m=1
MF2 BFN VB VSS VSS sg13_lv_nmos W=16u L=0.5u ng=8 m=1
.ENDS rg_xor2_1
