# rg_dff_2: BiCMOS CML master-slave D flip-flop, fast drive (paper Fig. 5(a)); circuit and sizes in rg_dff_2.cdl.
# Sizes: sizing v2 (make size), one follower pair per latch. Rows, bottom up: VSS rail, nMOS row (follower sources, master and slave clock pairs and tails), HBT row in
# contacted ptap rings (clock followers at the ends, master pairs, slave pairs), load resistors, VB track, VDD.
cell rg_dff_2
width 478

pin D   input  Metal2 164 30
pin DN  input  Metal2 167 30
pin CK  input  Metal2 52 30
pin CKN input  Metal2 55 30
pin Q   output Metal2 440 30
pin QN  output Metal2 443 30
pin VB  bias
pin VDD power
pin VSS ground
internal CKFM CKFNM CKFS CKFNS M MN EMD EMH TM ESD ESH TS

# clock emitter followers (Nx=2), one pair per latch: master pair at the left end, slave pair at the right end
device QF1M npn13G2 Nx=2 le=0.9u we=0.07u at 11 23
device QF2M npn13G2 Nx=2 le=0.9u we=0.07u at 33 23
device QF1S npn13G2 Nx=2 le=0.9u we=0.07u at 470 23
device QF2S npn13G2 Nx=2 le=0.9u we=0.07u at 492 23
net QF1M.C VDD
net QF1M.B CK
net QF1M.E CKFM
net QF1M.SUB VSS
net QF2M.C VDD
net QF2M.B CKN
net QF2M.E CKFNM
net QF2M.SUB VSS
net QF1S.C VDD
net QF1S.B CK
net QF1S.E CKFS
net QF1S.SUB VSS
net QF2S.C VDD
net QF2S.B CKN
net QF2S.E CKFNS
net QF2S.SUB VSS
device MF1M nmos model=sg13_lv_nmos w=56u l=0.5u ng=28 at 10 4
device MF2M nmos model=sg13_lv_nmos w=56u l=0.5u ng=28 at 74 4
device MF1S nmos model=sg13_lv_nmos w=56u l=0.5u ng=28 at 418 4
device MF2S nmos model=sg13_lv_nmos w=56u l=0.5u ng=28 at 482 4
net MF1M.D CKFM
net MF1M.G VB
net MF1M.S VSS
net MF2M.D CKFNM
net MF2M.G VB
net MF2M.S VSS
net MF1S.D CKFS
net MF1S.G VB
net MF1S.S VSS
net MF2S.D CKFNS
net MF2S.G VB
net MF2S.S VSS

# master latch (1x): transparent while CK is low
device RLM1 rppd w=3.5u l=1.87u at 168 35
device RLM2 rppd w=3.5u l=1.87u at 198 35
net RLM1.A M
net RLM1.B VDD
net RLM2.A MN
net RLM2.B VDD
device QMD1 npn13G2 Nx=1 le=0.9u we=0.07u at 160 23
device QMD2 npn13G2 Nx=1 le=0.9u we=0.07u at 175 23
device QMH1 npn13G2 Nx=1 le=0.9u we=0.07u at 190 23
device QMH2 npn13G2 Nx=1 le=0.9u we=0.07u at 205 23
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
device MMC1 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 138 4
device MMT  nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 169 4
device MMC2 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 203 4
net MMC1.D EMD
net MMC1.G CKFNM
net MMC1.S TM
net MMC2.D EMH
net MMC2.G CKFM
net MMC2.S TM
net MMT.D TM
net MMT.G VB
net MMT.S VSS

# slave latch (2x): transparent while CK is high
device RLS1 rppd w=7u l=2.73u at 395 34
device RLS2 rppd w=7u l=2.73u at 420 34
net RLS1.A Q
net RLS1.B VDD
net RLS2.A QN
net RLS2.B VDD
device QSD1 npn13G2 Nx=2 le=0.9u we=0.07u at 300 23
device QSD2 npn13G2 Nx=2 le=0.9u we=0.07u at 322 23
device QSH1 npn13G2 Nx=2 le=0.9u we=0.07u at 344 23
device QSH2 npn13G2 Nx=2 le=0.9u we=0.07u at 366 23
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
device MSC1 nmos model=sg13_lv_nmos w=44.22u l=0.13u ng=44 at 234 4
device MST  nmos model=sg13_lv_nmos w=60u l=0.5u ng=30 at 292 4
device MSC2 nmos model=sg13_lv_nmos w=44.22u l=0.13u ng=44 at 360 4
net MSC1.D ESD
net MSC1.G CKFS
net MSC1.S TS
net MSC2.D ESH
net MSC2.G CKFNS
net MSC2.S TS
net MST.D TS
net MST.G VB
net MST.S VSS
