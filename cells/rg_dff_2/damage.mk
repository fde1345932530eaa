# Damaged copies of rg_dff_2 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_dff_2
DAMAGE_ARGS_rg_dff_2_contact   := --cut QMD1.B
DAMAGE_ARGS_rg_dff_2_inputs    := --cut QMH1.E --swap D:DN
DAMAGE_ARGS_rg_dff_2_clockdata := --swap D:CK --swap DN:CKN
DAMAGE_ARGS_rg_dff_2_xcouple   := --cut QMH1.B --cut QMH2.B
