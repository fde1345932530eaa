# rg_bufclk_1: CML clock buffer (HBT pair with resistive loads, tail at VB); CDL in rg_bufclk_1.cdl.
# The ring row's VSS tie runs down at the left cell edge, left of the tail's first finger.
# Rows, bottom up: VSS rail, tail nMOS, HBT pair in contacted ptap rings, load resistors, VB track, VDD rail.
cell rg_bufclk_1
width 74

pin A   input  Metal2 62 20
pin AN  input  Metal2 64 20
pin Z   output Metal2 68 27
pin ZN  output Metal2 70 27
pin VB  bias
pin VDD power
pin VSS ground
internal E

device RL1 rppd w=13u l=2.68u at 17 35
device RL2 rppd w=13u l=2.68u at 52 35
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

device MT nmos model=sg13_lv_nmos w=123.36u l=0.5u ng=32 at 5 4
net MT.D E
net MT.G VB
net MT.S VSS
