# rg_bias_1: supply-independent tail bias (PTAT dVbe/R into a copy of the tail finger) driving the row's VB track;
# circuit and sizes in rg_bias_1.cdl (hand CDL).
# Left: the HBT row QO QX QH QY in contacted ptap rings (p+-filled gaps, tied to VSS once at the left edge), every
# emitter on VSS through a Metal2 strap and a Metal1 tie beside its base stub; MR under QO.
# Right: the resistors, standing. The long ones are drawn as series pieces of the CDL's resistor (same width,
# lengths adding up: RH 19 = 2 x 9.5, RJ 16.5 = 2 x 8.25), joined at their lower contacts; the kit's LVS reduces
# series resistors. RO is three series pieces 3 um wide in the CDL too (RO1 over RO2, RO3 beside): it carries
# 1.6 mA at the fast corner and rppd is rated about 0.6 mA per um of width (docs/sizing.md).
# Pieces with a VDD end sit high, so their tie to the rail is short.
cell rg_bias_1
width 178

pin VB  bias output
pin VDD power
pin VSS ground
internal O D H RHM RJM ROM1 ROM2

device QO npn13G2 Nx=8 le=0.9u we=0.07u at 8 31
device QX npn13G2 Nx=10 le=0.9u we=0.07u at 54 31
device QH npn13G2 Nx=1 le=0.9u we=0.07u at 109 31
device QY npn13G2 Nx=4 le=0.9u we=0.07u at 124 31
net QO.C O
net QO.B O
net QO.E VSS
net QO.SUB VSS
net QX.C H
net QX.B D
net QX.E VSS
net QX.SUB VSS
net QH.C H
net QH.B H
net QH.E VSS
net QH.SUB VSS
net QY.C VB
net QY.B H
net QY.E VSS
net QY.SUB VSS

device MR nmos model=sg13_lv_nmos w=4u l=0.5u ng=2 at 30 4
net MR.D D
net MR.G VB
net MR.S VSS

device RO1 rppd w=3u l=6.55u at 150 27
device RO2 rppd w=3u l=6.55u at 150 4
device RO3 rppd w=3u l=6.545u at 160 4
device RA rppd w=2u l=1.5u at 172 10
device RH1 rppd w=1u l=9.5u at 177 18
device RH2 rppd w=1u l=9.5u at 182 4
device RS rppd w=0.5u l=10u at 187 4
device RJ1 rppd w=1u l=8.25u at 192 21
device RJ2 rppd w=1u l=8.25u at 197 4
net RO1.B VDD
net RO1.A ROM1
net RO2.B ROM1
net RO2.A ROM2
net RO3.A ROM2
net RO3.B O
net RA.B O
net RA.A D
net RH1.B VDD
net RH1.A RHM
net RH2.A RHM
net RH2.B H
net RS.A VSS
net RS.B H
net RJ1.B VDD
net RJ1.A RJM
net RJ2.A RJM
net RJ2.B VB
