# Damaged copies of rg_latch_1 (mk/checks.mk, scripts/checks/damage.py): its own devices and pins.
DAMAGE_CELLS += rg_latch_1
# the only contact of a node: QD1's base
DAMAGE_ARGS_rg_latch_1_contact   := --cut QD1.B
# the data pins swapped (D <-> DN) and an inner node cut (QH1's emitter, node EH)
DAMAGE_ARGS_rg_latch_1_inputs    := --cut QH1.E --swap D:DN
# clock and data pins exchanged
DAMAGE_ARGS_rg_latch_1_clockdata := --swap D:CK --swap DN:CKN
# the cross-coupled pair cut off its bases
DAMAGE_ARGS_rg_latch_1_xcouple   := --cut QH1.B --cut QH2.B
