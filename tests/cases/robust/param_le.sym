# expect: le=1u is outside the kit's range 0.9u .. 0.9u
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device Q1 npn13G2 Nx=1 le=1u we=0.07u at 20 20
