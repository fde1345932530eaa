* rg_term50_1: differential 50-ohm termination to VDD. Written by hand from the circuit.
* Sizes from docs/sizing.md (rulegrid size): rppd w=20u l=3.62u per side.
* VB: the row's bias track runs through the cell (no device here).
.SUBCKT rg_term50_1 P N VB VDD VSS
*.PININFO P:I N:I VB:I VDD:B VSS:B
RP VDD P VSS rppd w=20u l=3.62u m=1
RN VDD N VSS rppd w=20u l=3.62u m=1
.ENDS rg_term50_1
