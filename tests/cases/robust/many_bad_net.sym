# expect: unknown net 'NOWHERE'
# where: sym:LAST
# generate: bad-net-last 50000
# within: 5
# 50,000 devices read; the last line names an unknown net.

