# expect: is on the same grid node as pin 'A'
# where: sym:7
# Two pins on one grid node (was a router error without file or line).
cell rg_case_twopins
width 20
pin A input Metal2 3 10
pin B input Metal2 3 10
pin VDD power
device R1 rppd w=1u l=1u at 10 20
device R2 rppd w=1u l=1u at 15 30
net R1.A A
net R1.B VDD
net R2.A B
net R2.B VDD
