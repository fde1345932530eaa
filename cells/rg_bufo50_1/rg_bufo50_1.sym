# rg_bufo50_1: 50-ohm CML output buffer (HBT pair, on-chip 50 ohm back-termination loads, tail at VB); circuit and
# sizes in rg_bufo50_1.cdl: each side four Nx=2 HBTs, each load four 200 ohm quarters, the tail four quarters, so
# that no terminal carries more than a quarter of the tail. The ring row (QA1-4 then QB1-4, p+-filled gaps) is tied
# to VSS at the left cell edge, left of the tail's first finger; ZN's loads stand over the QA group, Z's over QB.
# Rows, bottom up: VSS rail, tail nMOS quarters, HBT row, back-termination resistors, VB track, VDD rail.
cell rg_bufo50_1
width 170

pin A   input  Metal2 44 24
pin AN  input  Metal2 142 24
pin Z   output Metal2 158 22
pin ZN  output Metal2 176 28
pin VB  bias
pin VDD power
pin VSS ground
internal E

device RL2A rppd w=5u l=3.62u at 12 34
net RL2A.A ZN
net RL2A.B VDD
device RL2B rppd w=5u l=3.62u at 26 34
net RL2B.A ZN
net RL2B.B VDD
device RL2C rppd w=5u l=3.62u at 40 34
net RL2C.A ZN
net RL2C.B VDD
device RL2D rppd w=5u l=3.62u at 54 34
net RL2D.A ZN
net RL2D.B VDD
device RL1A rppd w=5u l=3.62u at 92 34
net RL1A.A Z
net RL1A.B VDD
device RL1B rppd w=5u l=3.62u at 106 34
net RL1B.A Z
net RL1B.B VDD
device RL1C rppd w=5u l=3.62u at 120 34
net RL1C.A Z
net RL1C.B VDD
device RL1D rppd w=5u l=3.62u at 134 34
net RL1D.A Z
net RL1D.B VDD
device QA1 npn13G2 Nx=2 le=0.9u we=0.07u at 8 23
net QA1.C ZN
net QA1.B A
net QA1.E E
net QA1.SUB VSS
device QA2 npn13G2 Nx=2 le=0.9u we=0.07u at 28 23
net QA2.C ZN
net QA2.B A
net QA2.E E
net QA2.SUB VSS
device QB1 npn13G2 Nx=2 le=0.9u we=0.07u at 108 23
net QB1.C Z
net QB1.B AN
net QB1.E E
net QB1.SUB VSS
device QB2 npn13G2 Nx=2 le=0.9u we=0.07u at 128 23
net QB2.C Z
net QB2.B AN
net QB2.E E
net QB2.SUB VSS
device MT1 nmos model=sg13_lv_nmos w=40u l=0.5u ng=20 at 5 3
net MT1.D E
net MT1.G VB
net MT1.S VSS
device MT2 nmos model=sg13_lv_nmos w=40u l=0.5u ng=20 at 53 3
net MT2.D E
net MT2.G VB
net MT2.S VSS
device MT3 nmos model=sg13_lv_nmos w=40u l=0.5u ng=20 at 101 3
net MT3.D E
net MT3.G VB
net MT3.S VSS
device MT4 nmos model=sg13_lv_nmos w=40u l=0.5u ng=20 at 149 3
net MT4.D E
net MT4.G VB
net MT4.S VSS
