* rg_bufo50_1: 50-ohm CML output buffer (reference paper Table V "output buffer"): HBT pair whose on-chip
* 50 ohm loads to VDD back-terminate the line; the external 50 ohm load (to VDD, as rg_term50_1 at the far end)
* sits in parallel, so the swing into the load is I_tail x (50 || 50) = I_tail x 25 ohm.
* Written by hand from the circuit; never derived from the layout.
* Sizes: rulegrid size v2 (build/sizing/sizes.csv, row rg_bufo50_1): I_tail 12.6 mA (84 tail fingers of rg_bias_1's
* reference: 1.05 x the stated swing, sizing's swing_aim_factor), swing 0.30 V into the external 50 ohm, on-chip
* R_L 50 ohm (rppd 21/3.815), each side Nx=4.
* Split for current, the parts summing to the sized values: each side two HBTs of Nx=2 (the fast-corner collector
* current of a half, ~3.4 x 2 mA, is below the 7.14 mA Nx=2 access, technology table hbt_access_capacity), each
* 50 ohm load four 200 ohm quarters (rppd 5.25/3.815), the tail four quarters of 22/20/22/20 fingers (84 as sized; 21 each would be odd).
.SUBCKT rg_bufo50_1 A AN Z ZN VB VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VB:I VDD:B VSS:B
* on-chip back-termination (VDD to the outputs), each 50 ohm as four 200 ohm quarters in parallel
RL1A VDD Z VSS rppd w=5.25u l=3.815u m=1
RL1B VDD Z VSS rppd w=5.25u l=3.815u m=1
RL1C VDD Z VSS rppd w=5.25u l=3.815u m=1
RL1D VDD Z VSS rppd w=5.25u l=3.815u m=1
RL2A VDD ZN VSS rppd w=5.25u l=3.815u m=1
RL2B VDD ZN VSS rppd w=5.25u l=3.815u m=1
RL2C VDD ZN VSS rppd w=5.25u l=3.815u m=1
RL2D VDD ZN VSS rppd w=5.25u l=3.815u m=1
* HBT pair: A high pulls ZN low
QA1 ZN A E VSS npn13G2 Nx=2 le=0.9u we=0.07u m=1
QA2 ZN A E VSS npn13G2 Nx=2 le=0.9u we=0.07u m=1
QB1 Z AN E VSS npn13G2 Nx=2 le=0.9u we=0.07u m=1
QB2 Z AN E VSS npn13G2 Nx=2 le=0.9u we=0.07u m=1
* tail current source, four quarters
MT1 E VB VSS VSS sg13_lv_nmos W=40u L=0.5u ng=20 m=1
MT2 E VB VSS VSS sg13_lv_nmos W=44u L=0.5u ng=22 m=1
MT3 E VB VSS VSS sg13_lv_nmos W=40u L=0.5u ng=20 m=1
MT4 E VB VSS VSS sg13_lv_nmos W=44u L=0.5u ng=22 m=1
.ENDS rg_bufo50_1
