cell rg_case
width 20
pin VDD power
device R1 rppd w=1u l=1u at 10.5 20
net R1.A VDD
net R1.B VDD
