# expect: w=0.2u is outside the kit's range 0.5u .. 1000u
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device R1 rppd w=0.2u l=1u at 10 20
