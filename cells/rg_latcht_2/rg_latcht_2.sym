# rg_latcht_2: BiCMOS CML D-latch with tail current source (paper Fig. 2(a)), drive _2 (1.91 mA tail).
# Devices sit on the routing grid (column, row of 0.42 um tracks); the width is in 0.48 um sites; see docs/symbolic-format.md.
# Bottom up: VSS rail; the nMOS devices (clock pairs and tail) side by side at the left; the HBTs in contacted
# ptap rings at the right, ordered QD1 QH1 QH2 QD2 and 7 columns apart (channels for the 5-track routes); the load
# resistors at the ends of their output nets (RL2 left of the rings, RL1 right of them); the VB bias track; VDD rail.
# Routed for the simulated current budget (about 2.05 mA at the fast corner: 5-track nets, docs/template.md).
cell rg_latcht_2
width 176

pin D   input  Metal2 106 12
pin DN  input  Metal2 186 12
pin CK  input  Metal2 1 16
pin CKN input  Metal2 70 17
pin Q   output Metal2 193 16
pin QN  output Metal2 84 36
pin VB  bias
pin VDD power
pin VSS ground
internal ED EH T

# load resistors: R_L = 165.3 ohm, rppd 3.5/1.98 (docs/sizing.md, drive _2)
device RL1 rppd w=3.5u l=1.98u at 193 30
device RL2 rppd w=3.5u l=1.98u at 95 30
net RL1.A Q
net RL1.B VDD
net RL2.A QN
net RL2.B VDD

# data pair (bases D/DN) and cross-coupled hold pair, each in its own ptap ring (rings abut)
device QD1 npn13G2 Nx=1 le=0.9u we=0.07u at 112 23
device QD2 npn13G2 Nx=1 le=0.9u we=0.07u at 178 23
device QH1 npn13G2 Nx=1 le=0.9u we=0.07u at 134 23
device QH2 npn13G2 Nx=1 le=0.9u we=0.07u at 156 23
net QD1.C QN
net QD1.B D
net QD1.E ED
net QD1.SUB VSS
net QD2.C Q
net QD2.B DN
net QD2.E ED
net QD2.SUB VSS
net QH1.C QN
net QH1.B Q
net QH1.E EH
net QH1.SUB VSS
net QH2.C Q
net QH2.B QN
net QH2.E EH
net QH2.SUB VSS

# clock pairs (20.68 um, 22 fingers) and tail (28 um, 14 fingers of rg_bias_1's reference, L = 0.5 um)
device MC1 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 4 6
device MT  nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 37 6
device MC2 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 73 6
net MC1.D ED
net MC1.G CK
net MC1.S T
net MC2.D EH
net MC2.G CKN
net MC2.S T
net MT.D T
net MT.G VB
net MT.S VSS

# substrate tie near the clock pair and the tail (LU.b: N+ Activ within 20 um of a pSD-PWell tie; the HBT rings
# are more than 20 um from MC1 and the left end of MT)
device TS ptap w=0.78u l=0.78u at 22 3
net TS.SUB VSS
