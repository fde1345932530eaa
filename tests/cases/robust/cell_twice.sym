# expect: second 'cell' line
# where: sym:4
cell a
cell b
