# expect: has 0 TRANS (26/0) shape(s)
# where: sym:12
# damage: npn13G2,Nx=1,le=0.9u,we=0.07u 26/0
# A footprint without the TRANS marker of the npn13G2.
cell rg_case_npn
width 40
pin A input Metal2 5 30
pin Y output Metal2 24 30
pin VDD power
pin VSS ground
internal E
device Q1 npn13G2 Nx=1 le=0.9u we=0.07u at 20 20
net Q1.C Y
net Q1.B A
net Q1.E E
net Q1.SUB VSS
device R1 rppd w=1u l=1u at 20 35
net R1.A Y
net R1.B VDD
device R2 rppd w=1u l=1u at 30 35
net R2.A E
net R2.B VDD
