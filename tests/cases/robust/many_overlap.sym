# expect: device 'R2040' overlaps device 'R0' (line 5)
# where: sym:6125
# generate: overlap 50000
# within: 5
# 50,000 devices, every one placed (pairwise overlap test took 126 s); the 2,041st lies on the first.

