* rg_bufclk_1: CML clock buffer (reference paper Fig. 6 / Table V "clock buffer"): one HBT pair with resistive
* loads, outputs at the CML level. It drives the shared clock emitter followers of rg_dff_1 (their bases),
* which shift the clock down to the clock pairs' gates; the followers are the last stage of the clock tree.
* Written by hand from the circuit; never derived from the layout.
* Sizes: rulegrid size (build/sizing/sizes.csv, row rg_bufclk_1): I_tail 7.71 mA (2x), swing 0.45 V (switches
* the nMOS clock pairs behind the DFF's followers), R_L 58.3 ohm. Nx of the pair chosen so that each emitter
* carries <= 3.5 mA (ICMAX) at the fast corner.
.SUBCKT rg_bufclk_1 A AN Z ZN VB VDD VSS
* load resistors (VDD to the outputs)
RL1 VDD Z VSS rppd w=13u l=2.68u m=1
RL2 VDD ZN VSS rppd w=13u l=2.68u m=1
* HBT pair: A high pulls ZN low
QA ZN A E VSS npn13G2 Nx=4 le=0.9u we=0.07u m=1
QB Z AN E VSS npn13G2 Nx=4 le=0.9u we=0.07u m=1
* tail current source
MT E VB VSS VSS sg13_lv_nmos W=123.36u L=0.5u ng=32 m=1
.ENDS rg_bufclk_1
