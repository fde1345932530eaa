# expect: ok
# The nmos alone (the base of the nmos footprint cases).
cell rg_case_nmos
width 20
pin G input Metal2 3 30
pin D output Metal2 12 30
pin VSS ground
device M1 nmos model=sg13_lv_nmos w=2u l=0.13u ng=2 at 8 3
net M1.D D
net M1.G G
net M1.S VSS
