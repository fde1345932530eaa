# a collector tied to the ground rail: refused
cell rg_case_follower
width 40
pin A input Metal2 30 20
pin Z output Metal2 34 20
pin VSS ground
device Q1 npn13G2 Nx=4 le=0.9u we=0.07u at 8 23
net Q1.C VSS
net Q1.B A
net Q1.E Z
net Q1.SUB VSS
