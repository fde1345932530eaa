# an emitter follower: collector on the VDD rail (drawn by the placement, not routed), emitter to a pin
cell rg_case_follower
width 30
pin B input Metal2 5 30
pin E output Metal2 25 30
pin VDD power
pin VSS ground
device Q1 npn13G2 Nx=1 le=0.9u we=0.07u at 15 23
net Q1.C VDD
net Q1.B B
net Q1.E E
net Q1.SUB VSS
