# expect: device column '4000000000' is larger than 2340
# where: sym:7
# A device column past int range: no arithmetic is done on it.
cell rg_case
width 20
pin VDD power
device R1 rppd w=1u l=1u at 4000000000 20
net R1.A VDD
net R1.B VDD
