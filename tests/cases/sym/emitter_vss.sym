# a diode-connected HBT with its emitter on the ground rail (as in rg_bias_1): Metal2 strap down beside the
# base stub, Via1 row, Metal1 tie into the VSS rail; no routed emitter access
cell rg_case_emitter
width 40
pin VSS ground
internal O
device Q1 npn13G2 Nx=4 le=0.9u we=0.07u at 8 23
net Q1.C O
net Q1.B O
net Q1.E VSS
net Q1.SUB VSS
