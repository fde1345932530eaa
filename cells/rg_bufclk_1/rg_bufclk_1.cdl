* rg_bufclk_1: CML clock buffer (reference paper Fig. 6 / Table V "clock buffer"): one HBT pair with resistive
* loads, outputs at the CML level. It drives the shared clock emitter followers of rg_dff_1 (their bases),
* which shift the clock down to the clock pairs' gates; the followers are the last stage of the clock tree.
* Written by hand from the circuit; never derived from the layout.
* Sizes: rulegrid size v2 (build/sizing/sizes.csv, row rg_bufclk_1): I_tail 2.09 mA (14 tail fingers of rg_bias_1's
* reference), swing 0.45 V (switches the nMOS clock pairs behind the DFF's followers), R_L 215.6 ohm; every HBT
* <= 3.5 mA per emitter at the fast corner (sizing: 2.25 with Nx=1). Loads and Nx exactly as sized: the Nx=1
* collector access carries 3.04 mA (technology table hbt_access_capacity), above the 2.19 mA at the fast corner.
.SUBCKT rg_bufclk_1 A AN Z ZN VB VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VB:I VDD:B VSS:B
* load resistors (VDD to the outputs)
RL1 VDD Z VSS rppd w=3.5u l=2.815u m=1
RL2 VDD ZN VSS rppd w=3.5u l=2.815u m=1
* HBT pair: A high pulls ZN low
QA ZN A E VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QB Z AN E VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* tail current source
MT E VB VSS VSS sg13_lv_nmos W=28u L=0.5u ng=14 m=1
.ENDS rg_bufclk_1
