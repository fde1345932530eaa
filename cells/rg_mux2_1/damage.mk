# Damaged copies of rg_mux2_1 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_mux2_1
DAMAGE_ARGS_rg_mux2_1_contact   := --cut QLD1.B
DAMAGE_ARGS_rg_mux2_1_inputs    := --cut QLH1.E --swap A:AN
DAMAGE_ARGS_rg_mux2_1_clockdata := --swap A:CK --swap AN:CKN
DAMAGE_ARGS_rg_mux2_1_xcouple   := --cut QLH1.B --cut QLH2.B
