# expect: unroutable: no path for net(s) A, B, C (declared: A on line 6, B on line 7, C on line 8)
# where: sym:6
# Three Metal3 pins on the row of the VB track (the Metal2 below is VB's), each walled in by its neighbours: was an error without file or line.
cell rg_case_unroutable
width 40
pin A input Metal3 20 41
pin B input Metal3 14 41
pin C input Metal3 26 41
pin VDD power
device R1 rppd w=1u l=1u at 5 30
net R1.A A
net R1.B VDD
device R2 rppd w=1u l=1u at 15 30
net R2.A B
net R2.B VDD
device R3 rppd w=1u l=1u at 25 30
net R3.A C
net R3.B VDD
