# rg_sel2_1: BiCMOS CML 2:1 selector, Z = S ? A : B, select on the nMOS pair (reference paper, selector of the
# 2:1 MUX; circuit in rg_sel2_1.cdl). 2x stage (docs/sizing.md row rg_sel2_1). Rows, bottom up: VSS rail, nMOS
# row (select pair, tail), HBT row in contacted ptap rings (pairs on A and on B), load resistors, VB track, VDD.
cell rg_sel2_1
width 304

pin A   input  Metal2 112 30
pin AN  input  Metal2 114 30
pin B   input  Metal2 200 30
pin BN  input  Metal2 202 30
pin S   input  Metal2 2 10
pin SN  input  Metal2 187 10
pin Z   output Metal2 206 38
pin ZN  output Metal2 208 38
pin VB  bias
pin VDD power
pin VSS ground
internal EA EB T

# load resistors: R_L 38.9 ohm, rppd 13/1.695
device RL1 rppd w=13u l=1.695u at 135 35
device RL2 rppd w=13u l=1.695u at 170 35
net RL1.A Z
net RL1.B VDD
net RL2.A ZN
net RL2.B VDD

# pair on A (EA, selected while S high) and pair on B (EB), Nx=2 each; the Nx=2 rings (8.15 um) sit at a
# 20-column pitch, 0.25 um apart, and are joined as one row
device QA1 npn13G2 Nx=2 le=0.9u we=0.07u at 123 23
device QA2 npn13G2 Nx=2 le=0.9u we=0.07u at 143 23
device QB1 npn13G2 Nx=2 le=0.9u we=0.07u at 163 23
device QB2 npn13G2 Nx=2 le=0.9u we=0.07u at 183 23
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

# select pair (92 x 1 um each) and tail (32 x 3.855 um, L 0.5)
device MS1 nmos model=sg13_lv_nmos w=92u l=0.13u ng=92 at 4 4
device MT  nmos model=sg13_lv_nmos w=123.36u l=0.5u ng=32 at 120 4
device MS2 nmos model=sg13_lv_nmos w=92u l=0.13u ng=92 at 190 4
net MS1.D EA
net MS1.G S
net MS1.S T
net MS2.D EB
net MS2.G SN
net MS2.S T
net MT.D T
net MT.G VB
net MT.S VSS
