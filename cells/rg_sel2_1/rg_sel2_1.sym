# rg_sel2_1: BiCMOS CML 2:1 selector, Z = S ? A : B, select on the nMOS pair (reference paper, selector of the
# 2:1 MUX; circuit and sizes in rg_sel2_1.cdl, sizing v2 2x stage). Rows, bottom up: VSS rail; nMOS row (select
# pair MS1, tail MT, MS2; the ring row's VSS tie runs down between MS1 and MT); HBT row of four abutting contacted
# ptap rings (pair on A, pair on B); load resistors; VB track; VDD rail. The nMOS row sets the width.
cell rg_sel2_1
width 81

pin A   input  Metal2 20 30
pin AN  input  Metal2 23 30
pin B   input  Metal2 86 30
pin BN  input  Metal2 89 30
pin S   input  Metal2 3 12
pin SN  input  Metal2 62 12
pin Z   output Metal2 58 36
pin ZN  output Metal2 61 36
pin VB  bias
pin VDD power
pin VSS ground
internal EA EB T

# load resistors: R_L 157.3 ohm, rppd 3.5/1.87
device RL1 rppd w=3.5u l=1.87u at 45 35
device RL2 rppd w=3.5u l=1.87u at 72 35
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

# pair on A (EA, selected while S high) and pair on B (EB)
device QA1 npn13G2 Nx=1 le=0.9u we=0.07u at 36 23
device QA2 npn13G2 Nx=1 le=0.9u we=0.07u at 51 23
device QB1 npn13G2 Nx=1 le=0.9u we=0.07u at 66 23
device QB2 npn13G2 Nx=1 le=0.9u we=0.07u at 81 23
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
device MS1 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 2 4
device MT  nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 33 4
device MS2 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 65 4
net MS1.D EA
net MS1.G S
net MS1.S T
net MS2.D EB
net MS2.G SN
net MS2.S T
net MT.D T
net MT.G VB
net MT.S VSS
