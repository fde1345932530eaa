# expect: must be letters, digits and '_'
# where: sym:3
cell rg;case
