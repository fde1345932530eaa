# Damaged copies of rg_sel2_1 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_sel2_1
# the only contact of a node: QA1's base via
DAMAGE_ARGS_rg_sel2_1_contact   := --cut QA1.B
# two inputs swapped (A <-> B, AN <-> BN) and an inner node cut (QB2's base via)
DAMAGE_ARGS_rg_sel2_1_inputs    := --swap A:B --swap AN:BN --cut QB2.B
# select and data pairs swapped (S <-> A, SN <-> AN)
DAMAGE_ARGS_rg_sel2_1_clockdata := --swap S:A --swap SN:AN
# no cross-coupled pair: the B pair cut off its bases
DAMAGE_ARGS_rg_sel2_1_xcouple   := --cut QB1.B --cut QB2.B
