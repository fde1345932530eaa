* rg_bufdat_1: CML data buffer with output emitter followers (reference paper Fig. 6 / Table V "data buffer",
* re-arranged as docs/headroom.md requires: CML level at the HBT pair, followers at the output).
* Written by hand from the circuit; never derived from the layout.
* HBT pair QA/QB (bases A/AN at the CML level) steers the tail into the loads RL1/RL2 (internal nodes Y/YN);
* the emitter followers QF1/QF2 (each with its own current source at VB) shift Y/YN one Vbe down to Z/ZN,
* the level of nMOS gates (clock/select/lower pairs).
* Sizes: rulegrid size v2 (build/sizing/sizes.csv, row rg_bufdat_1): I_tail 0.894 mA (6 tail fingers of rg_bias_1's
* reference), swing 0.45 V, R_L 503 ohm (rppd 1.5u/2.665u); followers Nx=3 with 38 source fingers (76u), sized
* for the clock devices of two rg_dff_1; every HBT <= 3.5 mA per emitter at the fast corner (sizing: 2.03).
* Sizes exactly as sized: a follower takes 6.1 mA at the fast corner, below the 10.0 mA of the Nx=3 follower
* access (technology table hbt_access_capacity).
.SUBCKT rg_bufdat_1 A AN Z ZN VB VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VB:I VDD:B VSS:B
* load resistors (VDD to the pair's collectors)
RL1 VDD Y VSS rppd w=1.5u l=2.815u m=1
RL2 VDD YN VSS rppd w=1.5u l=2.815u m=1
* HBT pair: A high pulls YN low
QA YN A E VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QB Y AN E VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* tail current source
MT E VB VSS VSS sg13_lv_nmos W=12u L=0.5u ng=6 m=1
* output emitter followers and their current sources
QF1 VDD Y Z VSS npn13G2 Nx=3 le=0.9u we=0.07u m=1
QF2 VDD YN ZN VSS npn13G2 Nx=3 le=0.9u we=0.07u m=1
MF1 Z VB VSS VSS sg13_lv_nmos W=76u L=0.5u ng=38 m=1
MF2 ZN VB VSS VSS sg13_lv_nmos W=76u L=0.5u ng=38 m=1
.ENDS rg_bufdat_1
