cell rg_case
width 20
pin VB bias
pin VDD power output
device R1 rppd w=1u l=1u at 10 20
net R1.A VB
net R1.B VDD
