# expect: npn13G2 'Q1' needs the parameter we=
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device Q1 npn13G2 Nx=1 le=0.9u at 20 20
