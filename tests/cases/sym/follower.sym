# an emitter follower: collector tied to the VDD rail (Via1 rows, Metal2 plate over the ring, Metal1 plate to the rail)
cell rg_case_follower
width 40
pin A input Metal2 30 20
pin Z output Metal2 34 20
pin VDD power
pin VSS ground
device Q1 npn13G2 Nx=4 le=0.9u we=0.07u at 8 23
net Q1.C VDD
net Q1.B A
net Q1.E Z
net Q1.SUB VSS
