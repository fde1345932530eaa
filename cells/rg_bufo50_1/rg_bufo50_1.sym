# rg_bufo50_1: 50-ohm CML output buffer (HBT pair, on-chip 50 ohm back-termination loads, tail at VB); circuit and
# sizes in rg_bufo50_1.cdl: each side two Nx=4 HBTs, each load two 100 ohm halves, the tail two halves, so that no
# terminal carries more than half the tail. The ring row (QA1 QB1 QB2 QA2, p+-filled gaps) is tied to VSS at the
# left cell edge, left of the tail's first finger.
# Rows, bottom up: VSS rail, tail nMOS halves, HBT row in contacted ptap rings, back-termination resistors, VB track,
# VDD rail. Pins on the right, over the second tail half.
cell rg_bufo50_1
width 152

pin A   input  Metal2 120 20
pin AN  input  Metal2 122 20
pin Z   output Metal2 128 26
pin ZN  output Metal2 136 26
pin VB  bias
pin VDD power
pin VSS ground
internal E

device RL2A rppd w=10u l=3.62u at 14 34
device RL1A rppd w=10u l=3.62u at 40 34
device RL1B rppd w=10u l=3.62u at 67 34
device RL2B rppd w=10u l=3.62u at 93 34
net RL1A.A Z
net RL1A.B VDD
net RL1B.A Z
net RL1B.B VDD
net RL2A.A ZN
net RL2A.B VDD
net RL2B.A ZN
net RL2B.B VDD

device QA1 npn13G2 Nx=4 le=0.9u we=0.07u at 8 22
device QB1 npn13G2 Nx=4 le=0.9u we=0.07u at 37 22
device QB2 npn13G2 Nx=4 le=0.9u we=0.07u at 66 22
device QA2 npn13G2 Nx=4 le=0.9u we=0.07u at 95 22
net QA1.C ZN
net QA1.B A
net QA1.E E
net QA1.SUB VSS
net QA2.C ZN
net QA2.B A
net QA2.E E
net QA2.SUB VSS
net QB1.C Z
net QB1.B AN
net QB1.E E
net QB1.SUB VSS
net QB2.C Z
net QB2.B AN
net QB2.E E
net QB2.SUB VSS

device MT1 nmos model=sg13_lv_nmos w=80u l=0.5u ng=40 at 5 4
device MT2 nmos model=sg13_lv_nmos w=80u l=0.5u ng=40 at 91 4
net MT1.D E
net MT1.G VB
net MT1.S VSS
net MT2.D E
net MT2.G VB
net MT2.S VSS
