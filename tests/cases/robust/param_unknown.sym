# expect: unknown parameter 'b' (rppd takes w, l)
# where: sym:8
# command: pcells
# Checked against the kit PCell's range before anything is probed.
cell rg_case_param
width 40
pin VSS ground
device R1 rppd w=1u l=1u b=2 at 10 20
