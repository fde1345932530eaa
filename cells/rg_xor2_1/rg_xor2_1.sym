# rg_xor2_1: BiCMOS CML 2-input XOR, Z = A xor B, with level-shifting emitter followers on the lower input B
# (reference paper, selector/XOR/AND gates; circuit and sizes in rg_xor2_1.cdl, sizing v2 drive _1).
# Rows, bottom up: VSS rail; nMOS row (follower source MF1, lower pair MB1, tail MT, follower source MF2, MB2);
# HBT row of six abutting contacted ptap rings tied to VSS at its left end: follower QF1, the E1 pair QA1 QA2,
# follower QF2, the E2 pair QA3 QA4 (each follower over its source, each pair over its nMOS; MF2 sits left of MB2
# so that BFN reaches MB2's gate, which is on its left, without crossing E2); load resistors and pins clear of the
# followers' collector ties to VDD and of the Z/ZN channel over the rings; VB track; VDD rail.
# The nMOS row sets the width (the ring row, 6 x 6.30 um, is 3.5 um shorter).
cell rg_xor2_1
width 86

pin A   input  Metal2 13 36
pin AN  input  Metal2 17 36
pin B   input  Metal2 2 36
pin BN  input  Metal2 58 36
pin Z   output Metal2 72 36
pin ZN  output Metal2 48 36
pin VB  bias
pin VDD power
pin VSS ground
internal E1 E2 T BF BFN

# load resistors: R_L 289.3 ohm, rppd 2/1.98
device RL1 rppd w=2u l=1.98u at 77 35
device RL2 rppd w=2u l=1.98u at 46 35
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

# follower QF1, E1 pair, follower QF2, E2 pair (collectors of the followers tied up to VDD)
device QF1 npn13G2 Nx=1 le=0.9u we=0.07u at 9 23
device QA1 npn13G2 Nx=1 le=0.9u we=0.07u at 24 23
device QA2 npn13G2 Nx=1 le=0.9u we=0.07u at 39 23
device QA3 npn13G2 Nx=1 le=0.9u we=0.07u at 69 23
device QA4 npn13G2 Nx=1 le=0.9u we=0.07u at 84 23
device QF2 npn13G2 Nx=1 le=0.9u we=0.07u at 54 23
net QF1.C VDD
net QF1.B B
net QF1.E BF
net QF1.SUB VSS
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
net QF2.C VDD
net QF2.B BN
net QF2.E BFN
net QF2.SUB VSS

# nMOS row: follower sources (8 x 2 um, L 0.5), lower pair (12 x 0.985 um), tail (8 x 2 um, L 0.5)
device MF1 nmos model=sg13_lv_nmos w=16u l=0.5u ng=8 at 6 4
device MB1 nmos model=sg13_lv_nmos w=11.82u l=0.13u ng=12 at 25 4
device MT  nmos model=sg13_lv_nmos w=16u l=0.5u ng=8 at 43 4
device MB2 nmos model=sg13_lv_nmos w=11.82u l=0.13u ng=12 at 82 4
device MF2 nmos model=sg13_lv_nmos w=16u l=0.5u ng=8 at 63 4
net MF1.D BF
net MF1.G VB
net MF1.S VSS
net MB1.D E1
net MB1.G BF
net MB1.S T
net MT.D T
net MT.G VB
net MT.S VSS
net MB2.D E2
net MB2.G BFN
net MB2.S T
net MF2.D BFN
net MF2.G VB
net MF2.S VSS
