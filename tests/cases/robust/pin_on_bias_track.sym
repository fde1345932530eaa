# expect: is within 0.240 um of the Metal2 of net VB
# where: sym:7
# A Metal2 pin on the VB bias track.
cell rg_case_r
width 40
pin A input Metal2 5 30
pin Y output Metal2 20 41
pin VDD power
pin VSS ground
internal E
device Q1 npn13G2 Nx=1 le=0.9u we=0.07u at 20 20
net Q1.C Y
net Q1.B A
net Q1.E E
net Q1.SUB VSS
device R2 rppd w=1u l=1u at 30 35
net R2.A E
net R2.B VDD
