# a bias cell: the cell drives its VB track ('pin VB bias output'); the LEF says DIRECTION OUTPUT
cell rg_case_bias
width 20
pin VB bias output
pin VDD power
device R1 rppd w=1u l=1u at 10 20
net R1.A VB
net R1.B VDD
