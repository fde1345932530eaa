# expect: l=0.1u is outside the kit's range 0.13u .. 10u
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device M1 nmos model=sg13_lv_nmos w=2u l=0.1u ng=2 at 8 3
