# expect: w='1e999u' is not a length
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device R1 rppd w=1e999u l=1u at 10 20
