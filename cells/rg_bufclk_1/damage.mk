# Damaged copies of rg_bufclk_1 (scripts/checks/damage.py kinds, mk/checks.mk); each must be caught.
DAMAGE_CELLS += rg_bufclk_1
DAMAGE_ARGS_rg_bufclk_1_contact   := --cut QA.B                    # the one base via of QA
DAMAGE_ARGS_rg_bufclk_1_inputs    := --swap A:AN --cut QB.E        # inputs swapped, an inner node (E at QB) cut
DAMAGE_ARGS_rg_bufclk_1_clockdata := --swap A:Z --swap AN:ZN       # input and output pins swapped
DAMAGE_ARGS_rg_bufclk_1_xcouple   := --cut RL1.A                   # the load of Z cut
# vbtrack (the VB track moved onto the VDD rail) and spacing take the kinds' defaults
