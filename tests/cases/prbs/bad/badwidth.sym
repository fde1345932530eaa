# width not a number
cell rg_dff_1
width wide
