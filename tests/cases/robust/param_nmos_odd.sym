# expect: ng=3 is odd
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device M1 nmos model=sg13_lv_nmos w=3u l=0.13u ng=3 at 8 3
