# expect: is larger than 2048
# where: sym:5
# A width past int range (was signed overflow in the router node count).
cell rg_case_wider
width 99999999999999999999999
pin VDD power
