# expect: parameter 'w' given twice
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device R1 rppd w=1u w=2u l=1u at 10 20
