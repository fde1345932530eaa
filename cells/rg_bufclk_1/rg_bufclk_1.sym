# rg_bufclk_1: CML clock buffer (HBT pair with resistive loads, tail at VB); circuit and sizes in rg_bufclk_1.cdl.
# Rows, bottom up: VSS rail, tail nMOS, HBT pair in contacted ptap rings (p+-filled gap) (tied to VSS at the left cell
# edge, left of the tail's first finger), VB track, VDD rail; the load resistors stand right of the pair (the
# space over the rings stays free for the wide output routes), pins on the right.
cell rg_bufclk_1
width 62

pin A   input  Metal2 36 6
pin AN  input  Metal2 40 6
pin Z   output Metal2 50 12
pin ZN  output Metal2 62 12
pin VB  bias
pin VDD power
pin VSS ground
internal E

device RL1 rppd w=3.5u l=2.815u at 57 30
device RL2 rppd w=3.5u l=2.815u at 46 30
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

device QA npn13G2 Nx=1 le=0.9u we=0.07u at 8 23
device QB npn13G2 Nx=1 le=0.9u we=0.07u at 28 23
net QA.C ZN
net QA.B A
net QA.E E
net QA.SUB VSS
net QB.C Z
net QB.B AN
net QB.E E
net QB.SUB VSS

device MT nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 5 4
net MT.D E
net MT.G VB
net MT.S VSS
