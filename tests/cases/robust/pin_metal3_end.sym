# expect: reaches the cell's end column (its bar spans columns 19..21)
# where: sym:6
# A Metal3 (horizontal) pin on the last column reaches the cell edge.
cell rg_case_pinend
width 20
pin A input Metal3 19 10
pin VDD power
device R1 rppd w=1u l=1u at 10 20
net R1.A A
net R1.B VDD
