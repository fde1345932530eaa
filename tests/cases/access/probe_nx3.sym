# Access-capacity probe (tests/unit/test_hbt_access.cpp): one switching HBT (collector and emitter routed) and one
# emitter follower (collector tied to VDD) with Nx=3; the budget file gives every terminal more than any access holds.
cell rg_case_access_nx3
width 120
pin A input Metal2 100 12
pin Y output Metal2 104 12
pin Z output Metal2 108 12
pin VDD power
pin VSS ground
device QS npn13G2 Nx=3 le=0.9u we=0.07u at 10 23
device QF npn13G2 Nx=3 le=0.9u we=0.07u at 50 23
net QS.C Y
net QS.B A
net QS.E Z
net QS.SUB VSS
net QF.C VDD
net QF.B A
net QF.E Z
net QF.SUB VSS
