# expect: is on row 0, the VSS edge of the cell
# where: sym:6
# A signal pin on row 0 reaches below the cell into the neighbouring row (was exit 0).
cell rg_case_pin0
width 20
pin A input Metal2 3 0
pin VDD power
device R1 rppd w=1u l=1u at 10 20
net R1.A A
net R1.B VDD
