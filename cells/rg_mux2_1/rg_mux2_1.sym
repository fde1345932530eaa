# rg_mux2_1: BiCMOS CML half-rate 2:1 MUX (paper Fig. 5(b)): one latch and one selector; circuit and sizes in
# rg_mux2_1.cdl. Placement as rg_dff_1: shared clock followers at the ends, the latch (1x) on the left, the
# selector (2x, the circuit of rg_sel2_1) on the right (sizing v2); nMOS row, HBT row in ptap rings, load resistors.
cell rg_mux2_1
width 204

pin A   input  Metal2 51 30
pin AN  input  Metal2 54 30
pin B   input  Metal2 191 30
pin BN  input  Metal2 194 30
pin CK  input  Metal2 26 30
pin CKN input  Metal2 206 30
pin Z   output Metal2 181 36
pin ZN  output Metal2 130 36
pin VB  bias
pin VDD power
pin VSS ground
internal CKF CKFN L LN ELD ELH TL ESA ESB TS

# shared clock emitter followers (Nx=2) over their current sources
device QF1 npn13G2 Nx=1 le=0.9u we=0.07u at 11 23
device QF2 npn13G2 Nx=1 le=0.9u we=0.07u at 214 23
net QF1.C VDD
net QF1.B CK
net QF1.E CKF
net QF1.SUB VSS
net QF2.C VDD
net QF2.B CKN
net QF2.E CKFN
net QF2.SUB VSS
device MF1 nmos model=sg13_lv_nmos w=24u l=0.5u ng=12 at 10 4
device MF2 nmos model=sg13_lv_nmos w=24u l=0.5u ng=12 at 203 4
net MF1.D CKF
net MF1.G VB
net MF1.S VSS
net MF2.D CKFN
net MF2.G VB
net MF2.S VSS

# latch on A (1x, swing 0.45 V): transparent while CK is low
device RLL1 rppd w=2u l=3.105u at 108 34
device RLL2 rppd w=2u l=3.105u at 116 35
net RLL1.A L
net RLL1.B VDD
net RLL2.A LN
net RLL2.B VDD
device QLD1 npn13G2 Nx=1 le=0.9u we=0.07u at 45 23
device QLD2 npn13G2 Nx=1 le=0.9u we=0.07u at 62 23
device QLH1 npn13G2 Nx=1 le=0.9u we=0.07u at 79 23
device QLH2 npn13G2 Nx=1 le=0.9u we=0.07u at 96 23
net QLD1.C LN
net QLD1.B A
net QLD1.E ELD
net QLD1.SUB VSS
net QLD2.C L
net QLD2.B AN
net QLD2.E ELD
net QLD2.SUB VSS
net QLH1.C LN
net QLH1.B L
net QLH1.E ELH
net QLH1.SUB VSS
net QLH2.C L
net QLH2.B LN
net QLH2.E ELH
net QLH2.SUB VSS
device MLC1 nmos model=sg13_lv_nmos w=11.82u l=0.13u ng=12 at 38 4
device MLT  nmos model=sg13_lv_nmos w=16u l=0.5u ng=8 at 57 4
device MLC2 nmos model=sg13_lv_nmos w=11.82u l=0.13u ng=12 at 79 4
net MLC1.D ELD
net MLC1.G CKFN
net MLC1.S TL
net MLC2.D ELH
net MLC2.G CKF
net MLC2.S TL
net MLT.D TL
net MLT.G VB
net MLT.S VSS

# selector (2x): latched A while CK is high, B while CK is low
device RLS1 rppd w=3.5u l=1.98u at 181 35
device RLS2 rppd w=3.5u l=1.98u at 130 35
net RLS1.A Z
net RLS1.B VDD
net RLS2.A ZN
net RLS2.B VDD
device QSA1 npn13G2 Nx=1 le=0.9u we=0.07u at 130 23
device QSA2 npn13G2 Nx=1 le=0.9u we=0.07u at 147 23
device QSB1 npn13G2 Nx=1 le=0.9u we=0.07u at 164 23
device QSB2 npn13G2 Nx=1 le=0.9u we=0.07u at 181 23
net QSA1.C ZN
net QSA1.B L
net QSA1.E ESA
net QSA1.SUB VSS
net QSA2.C Z
net QSA2.B LN
net QSA2.E ESA
net QSA2.SUB VSS
net QSB1.C ZN
net QSB1.B B
net QSB1.E ESB
net QSB1.SUB VSS
net QSB2.C Z
net QSB2.B BN
net QSB2.E ESB
net QSB2.SUB VSS
device MSS1 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 98 4
device MST  nmos model=sg13_lv_nmos w=28u l=0.5u ng=14 at 129 4
device MSS2 nmos model=sg13_lv_nmos w=20.68u l=0.13u ng=22 at 163 4
net MSS1.D ESA
net MSS1.G CKF
net MSS1.S TS
net MSS2.D ESB
net MSS2.G CKFN
net MSS2.S TS
net MST.D TS
net MST.G VB
net MST.S VSS
