# expect: lies outside the cell
# where: sym:8
# An rppd anchored on row 44 whose body reaches past the VDD edge.
cell rg_case_top
width 20
pin A input Metal2 5 10
pin VDD power
device R1 rppd w=1u l=1u at 10 44
net R1.A A
net R1.B VDD
