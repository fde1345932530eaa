# two Nx=2 HBTs (rings 8.15 um wide, no whole number of columns) 20 columns apart: one ring row, tied once
cell rg_case_rings_nx2
width 60
pin A input Metal2 5 30
pin AN input Metal2 7 30
pin E output Metal2 50 30
pin VDD power
pin VSS ground
device Q1 npn13G2 Nx=2 le=0.9u we=0.07u at 15 23
device Q2 npn13G2 Nx=2 le=0.9u we=0.07u at 35 23
net Q1.C VDD
net Q1.B A
net Q1.E E
net Q1.SUB VSS
net Q2.C VDD
net Q2.B AN
net Q2.E E
net Q2.SUB VSS
