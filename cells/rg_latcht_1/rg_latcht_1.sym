# rg_latcht_1: BiCMOS CML D-latch with tail current source (paper Fig. 2(a)).
# Devices sit on the routing grid (column, row of 0.42 um tracks); the width is in 0.48 um sites; see docs/symbolic-format.md.
# Rows, bottom up: VSS rail, nMOS row (clock pair and tail), HBT row in contacted ptap rings,
# load resistors, the VB bias track, VDD rail.
cell rg_latcht_1
width 138

pin D   input  Metal2 60 30
pin DN  input  Metal2 62 30
pin CK  input  Metal2 20 6
pin CKN input  Metal2 120 6
pin Q   output Metal2 140 36
pin QN  output Metal2 142 36
pin VB  bias
pin VDD power
pin VSS ground
internal ED EH T

# load resistors: R_L = 77.8 ohm (docs/sizing.md), rppd 6.5/1.695 for the 3.86 mA branch current
device RL1 rppd w=6.5u l=1.695u at 80 35
device RL2 rppd w=6.5u l=1.695u at 110 35
net RL1.A Q
net RL1.B VDD
net RL2.A QN
net RL2.B VDD

# data pair (bases D/DN) and cross-coupled hold pair, each in its own ptap ring
device QD1 npn13G2 Nx=1 le=0.9u we=0.07u at 67 23
device QD2 npn13G2 Nx=1 le=0.9u we=0.07u at 82 23
device QH1 npn13G2 Nx=1 le=0.9u we=0.07u at 97 23
device QH2 npn13G2 Nx=1 le=0.9u we=0.07u at 112 23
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

# clock pair (W = 46 um, 46 fingers: steers 99 % of the tail at the 0.45 V clock swing, docs/sizing.md)
# and tail source (61.68 um, 16 fingers, L = 0.5 um); the ring row's VSS tie runs down between MC1 and MT
device MC1 nmos model=sg13_lv_nmos w=46u l=0.13u ng=46 at 4 4
device MT  nmos model=sg13_lv_nmos w=61.68u l=0.5u ng=16 at 64 4
device MC2 nmos model=sg13_lv_nmos w=46u l=0.13u ng=46 at 99 4
net MC1.D ED
net MC1.G CK
net MC1.S T
net MC2.D EH
net MC2.G CKN
net MC2.S T
net MT.D T
net MT.G VB
net MT.S VSS
