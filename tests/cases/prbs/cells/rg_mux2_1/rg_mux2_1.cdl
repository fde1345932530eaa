* Synthetic test input for tests/unit/test_prbs.cpp: rg_mux2_1's port list, 34 VB-gated fingers (not the real cell).
.SUBCKT rg_mux2_1 A AN B BN CK CKN Z ZN VB VDD VSS
MT T VB VSS VSS sg13_lv_nmos W=2u L=0.5u ng=34 m=1
MX T A VSS VSS sg13_lv_nmos W=2u L=0.13u ng=4 m=3
.ENDS rg_mux2_1
