* Synthetic test input for tests/unit/test_prbs.cpp: rg_and2_1's port list, 20 VB-gated fingers (not the real cell).
.SUBCKT rg_and2_1 A AN B BN Z ZN VB VDD VSS
MT T VB VSS VSS sg13_lv_nmos W=2u L=0.5u ng=20 m=1
MX T A VSS VSS sg13_lv_nmos W=2u L=0.13u ng=4 m=3
.ENDS rg_and2_1
