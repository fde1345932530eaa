# expect: lies outside the cell
# where: sym:8
# An rppd whose body centre (column 0) is inside the cell but whose PCell reaches past the left edge (was exit 0).
cell rg_case_edge
width 20
pin A input Metal2 5 10
pin VDD power
device R1 rppd w=1u l=1u at 0 20
net R1.A A
net R1.B VDD
