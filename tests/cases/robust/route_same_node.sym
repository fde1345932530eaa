# expect: nets E and Y claim the same grid node (Metal3 column 20, row 20)
# where: sym:10
# Pin Y on Metal3 sits on the npn's emitter access node: both nets name their declaration lines.
cell rg_case_r
width 40
pin A input Metal2 5 30
pin Y output Metal3 20 20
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
