# Damaged copies of rg_and2_1 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_and2_1
# the only contact of a node: QA1's base via
DAMAGE_ARGS_rg_and2_1_contact   := --cut QA1.B
# the two inputs of the asymmetric cell swapped (A <-> B, AN <-> BN) and an inner node cut (MB2's gate, node BFN)
DAMAGE_ARGS_rg_and2_1_inputs    := --swap A:B --swap AN:BN --cut MB2.G
# no clock: the pins of input A swapped (A <-> AN)
DAMAGE_ARGS_rg_and2_1_clockdata := --swap A:AN
# no cross-coupled pair: both input followers cut off their bases
DAMAGE_ARGS_rg_and2_1_xcouple   := --cut QF1.B --cut QF2.B
