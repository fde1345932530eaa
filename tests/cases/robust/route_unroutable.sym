# expect: unroutable: no path for net(s) A (declared: A on line 6)
# where: sym:6
# Pin A is walled in (pins B, C beside it on its track, D above it, the ptap's Metal1 below): was an error without file or line.
cell rg_case_unroutable
width 40
pin A input Metal2 10 10
pin B input Metal2 10 12
pin C input Metal2 10 8
pin D input Metal3 10 10
pin VDD power
pin VSS ground
device T1 ptap w=0.78u l=0.78u at 10 10
net T1.SUB VSS
device R1 rppd w=1u l=1u at 5 30
net R1.A A
net R1.B VDD
device R2 rppd w=1u l=1u at 15 30
net R2.A B
net R2.B VDD
device R3 rppd w=1u l=1u at 25 30
net R3.A C
net R3.B VDD
device R4 rppd w=1u l=1u at 35 30
net R4.A D
net R4.B VDD
