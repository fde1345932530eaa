# no width line
cell rg_dff_1
