* rg_latch_1: BiCMOS CML D-latch without tail current source (MOS-HBT cascode, paper Fig. 2(b)), drive _1.
* Written by hand from the circuit; never derived from the layout.
* Fig. 2(b) removes the latch's tail transistor: nothing in the cell needs the bias VB (VB is a feed-through
* of the bias track). Here the clock pair's sources share one resistor RT to VSS instead of going to VSS
* each: with this kit's single 3.05 V supply the clock gates sit one Vbe below VDD (the clock drivers'
* follower level, as for rg_latcht_1), so a clock nMOS with its source on VSS would see Vgs ~2.1 V (over
* the 1.65 V rating) and Vds ~2.1 V (over BVDSS 2.0 V min), and its current would follow the supply-referenced
* clock levels alone; the gate-level divider of the first version gave 235 mV gate swing and the data branch
* kept half the hold branch's current in the hold phase (33 of 44 bits in `make cdl-bench`).
* With RT the pair switches fully on the 450 mV clock and the current is (V_gate,high - Vgs) / RT:
* no current source, no VB, no headroom for one, the swing I x R_L follows the rppd ratio R_L / RT.
* Transparent while CK > CKN: the data pair (HBT, bases D/DN) conducts. Holding while CKN > CK.
* Sizes from docs/sizing.md (rulegrid size, row rg_latch_1): clock pair and HBTs as rg_latcht_1,
* RT = (VDD - Vbe - Vgs(J_pfT / 2)) / I_tail.
* Pins: D DN (data, HBT level), CK CKN (clock, follower level, swing 0.45 V), Q QN, VB (feed-through), VDD, VSS.
.SUBCKT rg_latch_1 D DN CK CKN Q QN VB VDD VSS
*.PININFO D:I DN:I CK:I CKN:I Q:O QN:O VB:I VDD:B VSS:B
* load resistors (VDD to the outputs)
RL1 VDD Q VSS rppd w=2u l=1.98u m=1
RL2 VDD QN VSS rppd w=2u l=1.98u m=1
* data pair: D high pulls QN low
QD1 QN D ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QD2 Q DN ED VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* cross-coupled hold pair
QH1 QN Q EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QH2 Q QN EH VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
* clock pair
MC1 ED CK T VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
MC2 EH CKN T VSS sg13_lv_nmos W=11.82u L=0.13u ng=12 m=1
* shared source resistor (no current source)
RT T VSS VSS rppd w=2u l=7.005u m=1
.ENDS rg_latch_1
