# rg_bufo50_1: 50-ohm CML output buffer (HBT pair, on-chip 50 ohm back-termination loads, tail at VB);
# circuit and sizes in rg_bufo50_1.cdl. The ring row's VSS tie runs down at the left cell edge, left of the tail's first finger.
# Rows, bottom up: VSS rail, tail nMOS, HBT pair in contacted ptap rings, back-termination resistors, VB track, VDD rail.
cell rg_bufo50_1
width 150

pin A   input  Metal2 110 20
pin AN  input  Metal2 112 20
pin Z   output Metal2 116 26
pin ZN  output Metal2 118 26
pin VB  bias
pin VDD power
pin VSS ground
internal E

device RL1 rppd w=20u l=3.62u at 76 35
device RL2 rppd w=20u l=3.62u at 25 35
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

device QA npn13G2 Nx=4 le=0.9u we=0.07u at 8 23
device QB npn13G2 Nx=4 le=0.9u we=0.07u at 37 23
net QA.C ZN
net QA.B A
net QA.E E
net QA.SUB VSS
net QB.C Z
net QB.B AN
net QB.E E
net QB.SUB VSS

device MT nmos model=sg13_lv_nmos w=160u l=0.5u ng=80 at 5 4
net MT.D E
net MT.G VB
net MT.S VSS
