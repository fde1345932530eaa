# expect: width '100000' is larger than 2048
# where: sym:6
# A 42 mm cell (was accepted after 178 s).
# within: 1
cell rg_case_wide
width 100000
pin VDD power
device R1 rppd w=1u l=1u at 10 20
net R1.A VDD
net R1.B VDD
