cell rg_case
width 40
pin VDD power
pin VSS ground
device R1 rppd w=1u l=1u at 10 20
device R2 rppd w=1u l=1u at 11 20
net R1.A VSS
net R1.B VDD
net R2.A VSS
net R2.B VDD
