# rg_latch_1: BiCMOS CML D-latch without tail current source (paper Fig. 2(b)); the clock pair's sources share RT to VSS.
# Devices sit on the routing grid (column, row of 0.42 um tracks); the width is in 0.48 um sites; see docs/symbolic-format.md.
# Rows, bottom up: VSS rail, nMOS row (clock pair and tail, left), HBT row in contacted ptap rings (right),
# load resistors above the HBTs, the VB bias track (a feed-through here), VDD rail. Pins are Metal2 bars (docs/template.md).
cell rg_latch_1
width 120

pin D   input  Metal2 60 30
pin DN  input  Metal2 64 30
pin CK  input  Metal2 1 16
pin CKN input  Metal2 42 17
pin Q   output Metal2 118 36
pin QN  output Metal2 127 36
pin VB  bias
pin VDD power
pin VSS ground
internal ED EH T

# load resistors: R_L = 289.3 ohm, rppd 2/1.98 (docs/sizing.md, drive _1: 1.09 mA tail)
device RL1 rppd w=2u l=1.98u at 83 35
device RL2 rppd w=2u l=1.98u at 100 35
net RL1.A Q
net RL1.B VDD
net RL2.A QN
net RL2.B VDD

# data pair (bases D/DN) and cross-coupled hold pair, each in its own ptap ring
device QD1 npn13G2 Nx=1 le=0.9u we=0.07u at 70 23
device QD2 npn13G2 Nx=1 le=0.9u we=0.07u at 85 23
device QH1 npn13G2 Nx=1 le=0.9u we=0.07u at 100 23
device QH2 npn13G2 Nx=1 le=0.9u we=0.07u at 115 23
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

# clock pair (11.82 um, 12 fingers) and the shared source resistor RT (rppd 2/7.005, docs/sizing.md),
# side by side left of the HBT rings (docs/sizing.md); with the current budget (about 1.2 mA at the fast corner)
# their drains and sources reach Metal2 landing pads 3 tracks wide above and below them. The ring row's VSS tie
# runs down at the left end of the rings, right of MC2.
device MC1 nmos model=sg13_lv_nmos w=11.82u l=0.13u ng=12 at 4 6
device RT rppd w=2u l=7.005u at 30 4
device MC2 nmos model=sg13_lv_nmos w=11.82u l=0.13u ng=12 at 44 6
net MC1.D ED
net MC1.G CK
net MC1.S T
net MC2.D EH
net MC2.G CKN
net MC2.S T
net RT.A VSS
net RT.B T
