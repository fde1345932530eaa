# rg_sel2_1: BiCMOS CML 2:1 selector, Z = S ? A : B, select on the nMOS pair (reference paper, selector of the
# 2:1 MUX; circuit and sizes in rg_sel2_1.cdl, sizing v2 2x stage). Rows, bottom up: VSS rail; nMOS row one track
# up (row 5: room for the tail node T under it) with the select pair MS1, tail MT, MS2 (the ring row's VSS tie runs
# down between MS1 and MT); HBT row of four abutting contacted ptap rings QA2 QA1 QB1 QB2 (ZN's collectors QA1, QB1
# side by side in the middle, Z's at the ends); load resistors (RL2 on ZN between them); VB track; VDD rail. The
# inputs sit over MS1, left of the rings; ZN is a Metal3 pin (a Metal2 bar there leaves ZN's trunk one track wide).
cell rg_sel2_1
width 83

pin A   input  Metal2 22 30
pin AN  input  Metal2 25 30
pin B   input  Metal2 10 30
pin BN  input  Metal2 14 30
pin S   input  Metal2 1 18
pin SN  input  Metal2 62 16
pin Z   output Metal2 79 36
pin ZN  output Metal3 64 36
pin VB  bias
pin VDD power
pin VSS ground
internal EA EB T

# load resistors: R_L 165.3 ohm, rppd 3.5/1.98
device RL1 rppd w=3.5u l=1.98u at 86 35
device RL2 rppd w=3.5u l=1.98u at 60 35
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

# pair on A (EA, selected while S high) and pair on B (EB)
device QA1 npn13G2 Nx=1 le=0.9u we=0.07u at 53 23
device QA2 npn13G2 Nx=1 le=0.9u we=0.07u at 38 23
device QB1 npn13G2 Nx=1 le=0.9u we=0.07u at 68 23
device QB2 npn13G2 Nx=1 le=0.9u we=0.07u at 83 23
net QA1.C ZN
net QA1.B A
net QA1.E EA
net QA1.SUB VSS
net QA2.C Z
net QA2.B AN
net QA2.E EA
net QA2.SUB VSS
net QB1.C ZN
net QB1.B B
net QB1.E EB
net QB1.SUB VSS
net QB2.C Z
net QB2.B BN
net QB2.E EB
net QB2.SUB VSS

# select pair (22 x 0.94 um each) and tail (14 x 2 um, L 0.5)
device MS1 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 4 5
device MT  nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 35 5
device MS2 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 67 5
net MS1.D EA
net MS1.G S
net MS1.S T
net MS2.D EB
net MS2.G SN
net MS2.S T
net MT.D T
net MT.G VB
net MT.S VSS
