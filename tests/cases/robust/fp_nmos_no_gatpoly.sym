# expect: has 0 GatPoly (5/0) shape(s)
# where: sym:10
# damage: nmos,l=0.13u,model=sg13_lv_nmos,ng=2,w=2u 5/0
# A footprint without GatPoly for an nmos (was undefined behaviour: fingers.front() of an empty vector).
cell rg_case_nmos
width 20
pin G input Metal2 3 30
pin D output Metal2 12 30
pin VSS ground
device M1 nmos model=sg13_lv_nmos w=2u l=0.13u ng=2 at 8 3
net M1.D D
net M1.G G
net M1.S VSS
