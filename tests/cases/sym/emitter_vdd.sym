# an emitter on the supply rail: refused
cell rg_case_emitter_vdd
width 40
pin VDD power
pin VSS ground
internal O
device Q1 npn13G2 Nx=4 le=0.9u we=0.07u at 8 23
net Q1.C O
net Q1.B O
net Q1.E VDD
net Q1.SUB VSS
