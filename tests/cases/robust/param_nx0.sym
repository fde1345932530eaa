# expect: Nx=0 is outside the kit's range 1 .. 10
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device Q1 npn13G2 Nx=0 le=0.9u we=0.07u at 20 20
