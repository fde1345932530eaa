# expect: ok
# within: 5
# The widest cell accepted: 2048 sites (983.04 um, 2340 columns), two nets across it (0.75 s).
cell rg_case_widest
width 2048
pin A input Metal2 5 30
pin B input Metal3 2300 20
pin VDD power
device R1 rppd w=1u l=1u at 2330 35
net R1.A A
net R1.B VDD
device R2 rppd w=1u l=1u at 10 35
net R2.A B
net R2.B VDD
