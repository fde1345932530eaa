# Damaged copies of rg_dff_1 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_dff_1
DAMAGE_ARGS_rg_dff_1_contact   := --cut QMD1.B
DAMAGE_ARGS_rg_dff_1_inputs    := --cut QMH1.E --swap D:DN
DAMAGE_ARGS_rg_dff_1_clockdata := --swap D:CK --swap DN:CKN
DAMAGE_ARGS_rg_dff_1_xcouple   := --cut QMH1.B --cut QMH2.B
