# rg_bufdat_1: CML data buffer with output emitter followers; circuit and sizes in rg_bufdat_1.cdl.
# Rows, bottom up: VSS rail, nMOS row (tail, then the two follower current sources), HBT row in contacted ptap
# rings (pair, then the two followers, whose collectors go straight up to VDD: nothing sits above them), load
# resistors over the pair, VB track, VDD rail. The ring row's VSS tie runs down at the left cell edge, left of
# the tail's first finger. Pins on the right, over the second current source.
cell rg_bufdat_1
width 197

pin A   input  Metal2 28 12
pin AN  input  Metal2 32 12
pin Z   output Metal2 100 26
pin ZN  output Metal2 183 26
pin VB  bias
pin VDD power
pin VSS ground
internal Y YN E

device RL1 rppd w=1.5u l=2.815u at 19 35
device RL2 rppd w=1.5u l=2.815u at 12 35
net RL1.A Y
net RL1.B VDD
net RL2.A YN
net RL2.B VDD

device QA npn13G2 Nx=1 le=0.9u we=0.07u at 8 23
device QB npn13G2 Nx=1 le=0.9u we=0.07u at 23 23
device QF1 npn13G2 Nx=3 le=0.9u we=0.07u at 60 23
device QF2 npn13G2 Nx=3 le=0.9u we=0.07u at 141 23
net QA.C YN
net QA.B A
net QA.E E
net QA.SUB VSS
net QB.C Y
net QB.B AN
net QB.E E
net QB.SUB VSS
net QF1.C VDD
net QF1.B Y
net QF1.E Z
net QF1.SUB VSS
net QF2.C VDD
net QF2.B YN
net QF2.E ZN
net QF2.SUB VSS

device MT  nmos model=sg13_lv_nmos w=12u l=0.5u ng=6 at 5 4
device MF1 nmos model=sg13_lv_nmos w=76u l=0.5u ng=38 at 62 4
device MF2 nmos model=sg13_lv_nmos w=76u l=0.5u ng=38 at 145 4
net MT.D E
net MT.G VB
net MT.S VSS
net MF1.D Z
net MF1.G VB
net MF1.S VSS
net MF2.D ZN
net MF2.G VB
net MF2.S VSS
