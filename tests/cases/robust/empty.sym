# expect: missing 'cell <name>'
# where: sym:3
# A file with comments only.
