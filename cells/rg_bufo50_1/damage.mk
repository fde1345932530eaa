# Damaged copies of rg_bufo50_1 (scripts/checks/damage.py kinds, mk/checks.mk); each must be caught.
DAMAGE_CELLS += rg_bufo50_1
DAMAGE_ARGS_rg_bufo50_1_contact   := --cut QA1.B                   # the one base via of QA1
DAMAGE_ARGS_rg_bufo50_1_inputs    := --swap A:AN --cut QB1.E       # inputs swapped, an inner node (E at QB1) cut
DAMAGE_ARGS_rg_bufo50_1_clockdata := --swap A:Z --swap AN:ZN       # input and output pins swapped
DAMAGE_ARGS_rg_bufo50_1_xcouple   := --cut RL1A.A --cut RL1B.A --cut RL1C.A --cut RL1D.A  # the back-termination of Z cut (issue 12)
