# rg_bufo50_1: 50-ohm CML output buffer (HBT pair, on-chip 50 ohm back-termination loads, tail at VB); circuit and
# sizes in rg_bufo50_1.cdl: each side two Nx=2 HBTs, each load four 200 ohm quarters, the tail four quarters of 20/22 fingers (84 as sized).
# Rows, bottom up: VSS rail, the four tail quarters (MT1-MT4) across the cell, HBT row, back-termination resistors,
# VB track, VDD rail. The tail's drain pads (E, 6.2 mA: 9 tracks) cover the Metal2 under each quarter, so each
# HBT stands over the gap between two quarters (QA1 left of MT1, QA2 between MT1/MT2, QB1 MT2/MT3, QB2 MT3/MT4):
# its base leaves straight down that gap on Metal2 to A/AN, which run on Metal3 under E's route to the pins at row 4.
# E runs on Metal3 between the drain pads and the emitter pads. The resistors stand beside (not over) the emitter
# plates, so their pads' 9-track squares fit; Z/ZN are Metal3 pins on their own 9-track Metal3 trunks (row 33).
# The ring row (four separate Nx=2 rings, bridged on Metal1) is tied to VSS at the left cell edge, left of MT1.
cell rg_bufo50_1
width 180

pin A   input  Metal2 30 4
pin AN  input  Metal2 125 4
pin Z   output Metal3 140 33
pin ZN  output Metal3 46 33
pin VB  bias
pin VDD power
pin VSS ground
internal E

device RL2A rppd w=5.25u l=3.815u at 24 34
net RL2A.A ZN
net RL2A.B VDD
device RL2B rppd w=5.25u l=3.815u at 39 34
net RL2B.A ZN
net RL2B.B VDD
device RL2C rppd w=5.25u l=3.815u at 69 34
net RL2C.A ZN
net RL2C.B VDD
device RL2D rppd w=5.25u l=3.815u at 84 34
net RL2D.A ZN
net RL2D.B VDD
device RL1A rppd w=5.25u l=3.815u at 117 34
net RL1A.A Z
net RL1A.B VDD
device RL1B rppd w=5.25u l=3.815u at 132 34
net RL1B.A Z
net RL1B.B VDD
device RL1C rppd w=5.25u l=3.815u at 165 34
net RL1C.A Z
net RL1C.B VDD
device RL1D rppd w=5.25u l=3.815u at 180 34
net RL1D.A Z
net RL1D.B VDD
device QA1 npn13G2 Nx=2 le=0.9u we=0.07u at 10 22
net QA1.C ZN
net QA1.B A
net QA1.E E
net QA1.SUB VSS
device QA2 npn13G2 Nx=2 le=0.9u we=0.07u at 55 22
net QA2.C ZN
net QA2.B A
net QA2.E E
net QA2.SUB VSS
device QB1 npn13G2 Nx=2 le=0.9u we=0.07u at 103 22
net QB1.C Z
net QB1.B AN
net QB1.E E
net QB1.SUB VSS
device QB2 npn13G2 Nx=2 le=0.9u we=0.07u at 151 22
net QB2.C Z
net QB2.B AN
net QB2.E E
net QB2.SUB VSS
device MT1 nmos model=sg13_lv_nmos w=40u l=0.5u ng=20 at 13 3
net MT1.D E
net MT1.G VB
net MT1.S VSS
device MT2 nmos model=sg13_lv_nmos w=44u l=0.5u ng=22 at 59 3
net MT2.D E
net MT2.G VB
net MT2.S VSS
device MT3 nmos model=sg13_lv_nmos w=40u l=0.5u ng=20 at 109 3
net MT3.D E
net MT3.G VB
net MT3.S VSS
device MT4 nmos model=sg13_lv_nmos w=44u l=0.5u ng=22 at 157 3
net MT4.D E
net MT4.G VB
net MT4.S VSS
