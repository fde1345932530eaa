* rg_mux2_1: BiCMOS CML half-rate 2:1 multiplexer (paper Fig. 5(b)): one latch and one selector.
* Written by hand from the circuit; never derived from the layout.
* For re-timed inputs (both change just after the rising edge of CK, as the PRBS flip-flops' outputs do):
* the latch (transparent while CK is low) holds A while CK is high; the selector passes the latched A
* while CK is high and B while CK is low. Z carries A then B in each clock period (data rate 2 x clock).
* One shared pair of clock emitter followers (CK -> CKF, CKN -> CKFN) drives the latch's clock pair and the
* selector's select pair. Latch 1x with swing 0.45 V (as the flip-flop outputs on B), selector 2x, 0.30 V.
* The selector is the circuit of rg_sel2_1 (select pair nMOS, two HBT data pairs, tail at VB).
* Sizing v2 (followers Nx=1 as sizes.csv: their collector tie takes up to three rows of Via1 cuts).
* Sizes from docs/sizing.md (rulegrid size, build/sizing/sizes.csv rows rg_mux2_1).
* Pins: A AN B BN (data, HBT level), CK CKN (clock, HBT level, swing 0.45 V), Z ZN, VB, VDD, VSS.
.SUBCKT rg_mux2_1 A AN B BN CK CKN Z ZN VB VDD VSS
*.PININFO A:I AN:I B:I BN:I CK:I CKN:I Z:O ZN:O VB:I VDD:B VSS:B
* shared clock emitter followers and their current sources
QF1 VDD CK CKF VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QF2 VDD CKN CKFN VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
MF1 CKF VB VSS VSS sg13_lv_nmos W=24u L=0.5u ng=12 m=1
MF2 CKFN VB VSS VSS sg13_lv_nmos W=24u L=0.5u ng=12 m=1
* latch on A (1x, swing 0.45 V), transparent while CK is low; outputs L/LN
RLL1 VDD L VSS rppd w=2u l=3.105u m=1
RLL2 VDD LN VSS rppd w=2u l=3.105u m=1
QLD1 LN A ELD VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QLD2 L AN ELD VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QLH1 LN L ELH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QLH2 L LN ELH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
MLC1 ELD CKFN TL VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MLC2 ELH CKF TL VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MLT TL VB VSS VSS sg13_lv_nmos W=16u L=0.5u ng=8 m=1
* selector (2x, swing 0.30 V): L/LN while CK is high, B/BN while CK is low
RLS1 VDD Z VSS rppd w=3.5u l=1.98u m=1
RLS2 VDD ZN VSS rppd w=3.5u l=1.98u m=1
QSA1 ZN L ESA VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QSA2 Z LN ESA VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QSB1 ZN B ESB VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QSB2 Z BN ESB VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
MSS1 ESA CKF TS VSS sg13_lv_nmos W=20.68u L=0.13u ng=22 m=1
MSS2 ESB CKFN TS VSS sg13_lv_nmos W=20.68u L=0.13u ng=22 m=1
MST TS VB VSS VSS sg13_lv_nmos W=28u L=0.5u ng=14 m=1
.ENDS rg_mux2_1
