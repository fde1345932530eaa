# two HBTs whose rings (Nx=4) sit three columns apart: bridged on Metal1, the 1.6 um gap not filled
cell rg_case_rings
width 80
pin A input Metal2 70 20
pin VSS ground
internal C1 C2 E
device Q1 npn13G2 Nx=4 le=0.9u we=0.07u at 8 23
device Q2 npn13G2 Nx=4 le=0.9u we=0.07u at 40 23
net Q1.C C1
net Q1.B A
net Q1.E E
net Q1.SUB VSS
net Q2.C C2
net Q2.B A
net Q2.E E
net Q2.SUB VSS
