# two HBTs whose rings leave a gap (pitch 17 columns, 7.14 um > the 6.30 um ring) and an emitter follower
# (collector on VDD): one guard-ring group, tied to VSS once; the follower's collector tied to VDD
cell rg_case_rings
width 60
pin A input Metal2 10 30
pin B input Metal2 40 30
pin VDD power
pin VSS ground
internal E1 E2 C1
device Q1 npn13G2 Nx=1 le=0.9u we=0.07u at 12 23
device Q2 npn13G2 Nx=1 le=0.9u we=0.07u at 29 23
device QF npn13G2 Nx=1 le=0.9u we=0.07u at 46 23
net Q1.C C1
net Q1.B A
net Q1.E E1
net Q1.SUB VSS
net Q2.C C1
net Q2.B A
net Q2.E E2
net Q2.SUB VSS
net QF.C VDD
net QF.B B
net QF.E E2
net QF.SUB VSS
