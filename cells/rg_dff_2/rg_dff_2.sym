# rg_dff_2: BiCMOS CML master-slave D flip-flop, fast drive (paper Fig. 5(a)); circuit and sizes in rg_dff_2.cdl.
# Sizes: sizing v2 (make size). Rows, bottom up: VSS rail, nMOS row (follower sources, master clock pairs and tail, then the slave
# tail and clock pairs right of the slave HBTs: their 7-track drain pads would block the slave bases), HBT row in contacted ptap
# rings (clock followers at the ends, master pairs, slave pairs ordered QSD1 QSH1 QSH2 QSD2), load resistors, VB track, VDD.
# The slave clock pairs sit two rows up (row 6): at row 4 the source pad's 7-track landing square (4.3 mA) reaches the drain pad.
cell rg_dff_2
width 652

pin D   input  Metal2 171 30
pin DN  input  Metal2 174 30
pin CK  input  Metal2 168 30
pin CKN input  Metal2 588 30
pin Q   output Metal2 376 36
pin QN  output Metal2 280 36
pin VB  bias
pin VDD power
pin VSS ground
internal CKF CKFN M MN EMD EMH TM ESD ESH TS

# shared clock emitter followers (Nx=4) beside their current sources (the sources' wide drain pads reach up into the HBT row)
device QF1 npn13G2 Nx=4 le=0.9u we=0.07u at 145 23
device QF2 npn13G2 Nx=4 le=0.9u we=0.07u at 600 23
net QF1.C VDD
net QF1.B CK
net QF1.E CKF
net QF1.SUB VSS
net QF2.C VDD
net QF2.B CKN
net QF2.E CKFN
net QF2.SUB VSS
device MF1 nmos model=sg13_lv_nmos w=116u l=0.5u ng=58 at 10 4
device MF2 nmos model=sg13_lv_nmos w=116u l=0.5u ng=58 at 624 4
net MF1.D CKF
net MF1.G VB
net MF1.S VSS
net MF2.D CKFN
net MF2.G VB
net MF2.S VSS

# master latch (1x): transparent while CK is low
device RLM1 rppd w=3.5u l=1.98u at 207 35
device RLM2 rppd w=3.5u l=1.98u at 190 35
net RLM1.A M
net RLM1.B VDD
net RLM2.A MN
net RLM2.B VDD
device QMD1 npn13G2 Nx=1 le=0.9u we=0.07u at 190 23
device QMD2 npn13G2 Nx=1 le=0.9u we=0.07u at 207 23
device QMH1 npn13G2 Nx=1 le=0.9u we=0.07u at 224 23
device QMH2 npn13G2 Nx=1 le=0.9u we=0.07u at 241 23
net QMD1.C MN
net QMD1.B D
net QMD1.E EMD
net QMD1.SUB VSS
net QMD2.C M
net QMD2.B DN
net QMD2.E EMD
net QMD2.SUB VSS
net QMH1.C MN
net QMH1.B M
net QMH1.E EMH
net QMH1.SUB VSS
net QMH2.C M
net QMH2.B MN
net QMH2.E EMH
net QMH2.SUB VSS
device MMC1 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 170 4
device MMT  nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 202 4
device MMC2 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 236 4
net MMC1.D EMD
net MMC1.G CKFN
net MMC1.S TM
net MMC2.D EMH
net MMC2.G CKF
net MMC2.S TM
net MMT.D TM
net MMT.G VB
net MMT.S VSS

# slave latch (2x): transparent while CK is high
device RLS1 rppd w=7u l=2.88u at 376 35
device RLS2 rppd w=7u l=2.88u at 280 35
net RLS1.A Q
net RLS1.B VDD
net RLS2.A QN
net RLS2.B VDD
device QSD1 npn13G2 Nx=2 le=0.9u we=0.07u at 280 23
device QSD2 npn13G2 Nx=2 le=0.9u we=0.07u at 376 23
device QSH1 npn13G2 Nx=2 le=0.9u we=0.07u at 312 23
device QSH2 npn13G2 Nx=2 le=0.9u we=0.07u at 344 23
net QSD1.C QN
net QSD1.B M
net QSD1.E ESD
net QSD1.SUB VSS
net QSD2.C Q
net QSD2.B MN
net QSD2.E ESD
net QSD2.SUB VSS
net QSH1.C QN
net QSH1.B Q
net QSH1.E ESH
net QSH1.SUB VSS
net QSH2.C Q
net QSH2.B QN
net QSH2.E ESH
net QSH2.SUB VSS
device MSC1 nmos model=sg13_lv_nmos w=44.22u l=0.13u ng=44 at 472 6
device MST  nmos model=sg13_lv_nmos w=60u l=0.5u ng=30 at 400 4
device MSC2 nmos model=sg13_lv_nmos w=44.22u l=0.13u ng=44 at 530 6
net MSC1.D ESD
net MSC1.G CKF
net MSC1.S TS
net MSC2.D ESH
net MSC2.G CKFN
net MSC2.S TS
net MST.D TS
net MST.G VB
net MST.S VSS

# substrate tie between the slave tail and MSC1 (LU.b: every N+ Activ within 20 um of a pSD tie)
device TSL ptap w=0.78u l=0.78u at 467 3
net TSL.SUB VSS
