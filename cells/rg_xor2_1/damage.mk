# Damaged copies of rg_xor2_1 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_xor2_1
# the only contact of a node: QA1's base via
DAMAGE_ARGS_rg_xor2_1_contact   := --cut QA1.B
# two inputs swapped (A <-> AN) and an inner node cut (MB1's one gate contact, node BF)
DAMAGE_ARGS_rg_xor2_1_inputs    := --swap A:AN --cut MB1.G
# no clock: the upper (HBT) and lower (nMOS) input pairs swapped
DAMAGE_ARGS_rg_xor2_1_clockdata := --swap A:B --swap AN:BN
# no cross-coupled pair: both input followers cut off their bases
DAMAGE_ARGS_rg_xor2_1_xcouple   := --cut QF1.B --cut QF2.B
