# expect: lies outside the cell
# where: sym:10
# An npn13G2 at column 0: its guard ring lies 3 um past the edge (was reported as "unroutable").
cell rg_case_npn0
width 40
pin A input Metal2 25 30
pin Y output Metal2 24 30
pin VSS ground
internal E
device Q1 npn13G2 Nx=1 le=0.9u we=0.07u at 0 20
net Q1.C Y
net Q1.B A
net Q1.E E
net Q1.SUB VSS
