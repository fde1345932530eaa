# expect: width '2049' is larger than 2048
# where: sym:4
cell rg_case_2049
width 2049
