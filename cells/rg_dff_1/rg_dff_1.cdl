* rg_dff_1: BiCMOS CML master-slave D flip-flop (MOS-HBT cascode, paper Fig. 5(a)).
* Written by hand from the circuit; never derived from the layout.
* One shared pair of clock emitter followers (CK -> CKF, CKN -> CKFN) drives the clock pairs of both latches.
* Master (1x, swing 0.30 V: drives the slave's HBT data pair) is transparent while CK is low (CKFN > CKF).
* Slave (2x, swing 0.45 V: drives nMOS inputs through followers) is transparent while CK is high.
* Q takes D at the rising edge of CK (CK > CKN).
* Latches with tail source (paper Fig. 2(a)); clock pairs and tails are sg13_lv_nmos, tail gates on VB.
* Sizing v2: master 1.09 mA, slave 2.18 mA (2.2 x the _1 target, for 40 GHz; Nx=1 each: fast-corner HBT current
* within ICMAX), followers 2.97 mA.
* Sizes from docs/sizing.md (rulegrid size, build/sizing/sizes.csv rows rg_dff_1).
* Pins: D DN (data, HBT level), CK CKN (clock, HBT level, swing 0.45 V), Q QN, VB, VDD, VSS.
.SUBCKT rg_dff_1 D DN CK CKN Q QN VB VDD VSS
*.PININFO D:I DN:I CK:I CKN:I Q:O QN:O VB:I VDD:B VSS:B
* shared clock emitter followers and their current sources
QF1 VDD CK CKF VSS npn13G2 Nx=2 le=0.9u we=0.07u m=1
QF2 VDD CKN CKFN VSS npn13G2 Nx=2 le=0.9u we=0.07u m=1
MF1 CKF VB VSS VSS sg13_lv_nmos W=40u L=0.5u ng=20 m=1
MF2 CKFN VB VSS VSS sg13_lv_nmos W=40u L=0.5u ng=20 m=1
* master latch (1x): loads, data pair, hold pair, clock pair, tail
RLM1 VDD M VSS rppd w=2u l=1.98u m=1
RLM2 VDD MN VSS rppd w=2u l=1.98u m=1
QMD1 MN D EMD VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QMD2 M DN EMD VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QMH1 MN M EMH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QMH2 M MN EMH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
MMC1 EMD CKFN TM VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MMC2 EMH CKF TM VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MMT TM VB VSS VSS sg13_lv_nmos W=16u L=0.5u ng=8 m=1
* slave latch (2x): data pair on the master's outputs
RLS1 VDD Q VSS rppd w=4u l=3.105u m=1
RLS2 VDD QN VSS rppd w=4u l=3.105u m=1
QSD1 QN M ESD VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QSD2 Q MN ESD VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QSH1 QN Q ESH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QSH2 Q QN ESH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
MSC1 ESD CKF TS VSS sg13_lv_nmos W=23.64u L=0.13u ng=24 m=1
MSC2 ESH CKFN TS VSS sg13_lv_nmos W=23.64u L=0.13u ng=24 m=1
MST TS VB VSS VSS sg13_lv_nmos W=32u L=0.5u ng=16 m=1
.ENDS rg_dff_1
