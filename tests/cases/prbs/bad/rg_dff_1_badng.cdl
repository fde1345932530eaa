* bad ng value
.SUBCKT rg_dff_1 D DN CK CKN Q QN VB VDD VSS
MT T VB VSS VSS sg13_lv_nmos W=2u L=0.5u ng=two m=1
.ENDS rg_dff_1
