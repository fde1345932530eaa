* Synthetic test input for tests/unit/test_prbs.cpp: rg_term50_1's port list, 0 VB-gated fingers (not the real cell).
.SUBCKT rg_term50_1 P N VB VDD VSS
MX T A VSS VSS sg13_lv_nmos W=2u L=0.13u ng=4 m=3
.ENDS rg_term50_1
