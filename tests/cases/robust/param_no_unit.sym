# expect: l='1' is not a length
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device R1 rppd w=1u l=1 at 10 20
