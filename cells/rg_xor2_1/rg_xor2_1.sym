# rg_xor2_1: BiCMOS CML 2-input XOR, Z = A xor B, with level-shifting emitter followers on the lower input B
# (reference paper, selector/XOR/AND gates; circuit in rg_xor2_1.cdl). Rows, bottom up: VSS rail, nMOS row
# (lower pair on the shifted B, tail, the followers' current sources), HBT row in contacted ptap rings (two
# upper pairs on A, the two input followers), load resistors, VB track, VDD rail.
cell rg_xor2_1
width 199

pin A   input  Metal2 56 30
pin AN  input  Metal2 58 30
pin B   input  Metal2 150 30
pin BN  input  Metal2 152 30
pin Z   output Metal2 170 38
pin ZN  output Metal2 172 38
pin VB  bias
pin VDD power
pin VSS ground
internal E1 E2 T BF BFN

# load resistors (docs/sizing.md, row rg_xor2_1): R_L 77.8 ohm, rppd 6.5/1.695
device RL1 rppd w=6.5u l=1.695u at 80 35
device RL2 rppd w=6.5u l=1.695u at 110 35
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

# upper pairs on A (E1: B high, Z = not A; E2: B low, Z = A) and the input followers on B
device QA1 npn13G2 Nx=1 le=0.9u we=0.07u at 67 23
device QA2 npn13G2 Nx=1 le=0.9u we=0.07u at 82 23
device QA3 npn13G2 Nx=1 le=0.9u we=0.07u at 97 23
device QA4 npn13G2 Nx=1 le=0.9u we=0.07u at 112 23
device QF1 npn13G2 Nx=1 le=0.9u we=0.07u at 127 23
device QF2 npn13G2 Nx=1 le=0.9u we=0.07u at 142 23
net QA1.C Z
net QA1.B A
net QA1.E E1
net QA1.SUB VSS
net QA2.C ZN
net QA2.B AN
net QA2.E E1
net QA2.SUB VSS
net QA3.C ZN
net QA3.B A
net QA3.E E2
net QA3.SUB VSS
net QA4.C Z
net QA4.B AN
net QA4.E E2
net QA4.SUB VSS
net QF1.C VDD
net QF1.B B
net QF1.E BF
net QF1.SUB VSS
net QF2.C VDD
net QF2.B BN
net QF2.E BFN
net QF2.SUB VSS

# lower pair (46 x 1 um), tail (16 x 3.855 um, L 0.5), follower sources (8 x 3.855 um, L 0.5)
device MB1 nmos model=sg13_lv_nmos w=46u l=0.13u ng=46 at 4 4
device MT  nmos model=sg13_lv_nmos w=61.68u l=0.5u ng=16 at 64 4
device MB2 nmos model=sg13_lv_nmos w=46u l=0.13u ng=46 at 99 4
device MF1 nmos model=sg13_lv_nmos w=30.84u l=0.5u ng=8 at 159 4
device MF2 nmos model=sg13_lv_nmos w=30.84u l=0.5u ng=8 at 179 4
net MB1.D E1
net MB1.G BF
net MB1.S T
net MB2.D E2
net MB2.G BFN
net MB2.S T
net MT.D T
net MT.G VB
net MT.S VSS
net MF1.D BF
net MF1.G VB
net MF1.S VSS
net MF2.D BFN
net MF2.G VB
net MF2.S VSS
