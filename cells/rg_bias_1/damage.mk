# Damaged copies of rg_bias_1 (scripts/checks/damage.py kinds, mk/checks.mk); each must be caught.
# vbtrack (issue 12: the bias track moved onto the VDD rail) and spacing take the kinds' defaults.
DAMAGE_CELLS += rg_bias_1
DAMAGE_ARGS_rg_bias_1_contact   := --cut QX.B                    # the one base via of QX (node D)
DAMAGE_ARGS_rg_bias_1_inputs    := --swap VB:VDD --cut RA.A      # pin labels VB/VDD swapped, RA cut from D
DAMAGE_ARGS_rg_bias_1_clockdata := --swap VB:VSS --cut MR.G        # labels VB/VSS swapped, the reference device's gate contact removed
DAMAGE_ARGS_rg_bias_1_xcouple   := --cut QY.C                    # the mirror output QY cut from VB
