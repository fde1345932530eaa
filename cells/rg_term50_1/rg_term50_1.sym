# rg_term50_1: differential 50-ohm termination to VDD (docs/sizing.md: rppd 20.000/3.620 each),
# with a substrate tie so the resistors' substrate is VSS. VB: the row's bias track runs through (no device on it);
# declared here so that the pin order is the one the hand CDL's .SUBCKT line publishes (P N VB VDD VSS).
cell rg_term50_1
width 91
pin P   input Metal2 44 6
pin N   input Metal2 58 6
pin VB  bias
pin VDD power
pin VSS ground
device RP rppd w=20u l=3.62u at 26 19
device RN rppd w=20u l=3.62u at 77 19
device T1 ptap w=0.78u l=0.78u at 51 3
net RP.A P
net RP.B VDD
net RN.A N
net RN.B VDD
net T1.SUB VSS
