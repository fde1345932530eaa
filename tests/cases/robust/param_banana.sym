# expect: rppd 'R1': w='banana' is not a length
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device R1 rppd w=banana l=1u at 10 20
