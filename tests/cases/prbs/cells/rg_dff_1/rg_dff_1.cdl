* Synthetic test input for tests/unit/test_prbs.cpp: rg_dff_1's port list, 40 VB-gated fingers (not the real cell).
.SUBCKT rg_dff_1 D DN CK CKN Q QN VB VDD VSS
MT T VB VSS VSS sg13_lv_nmos W=2u L=0.5u ng=40 m=1
MX T A VSS VSS sg13_lv_nmos W=2u L=0.13u ng=4 m=3
.ENDS rg_dff_1
