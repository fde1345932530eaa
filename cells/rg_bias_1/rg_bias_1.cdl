* rg_bias_1: supply-independent bias reference for the tails (issue 9). Written by hand from the circuit.
* Principle: PTAT current dVbe/R into a diode-like nMOS that is a scaled copy of the tail devices.
*   QO (Nx=8, ~0.12 mA per emitter, fed by RO) and QX (Nx=10, ~0.014 mA per emitter) run at a density ratio
*   of about 9: V(O) - V(D) = VT ln(9) = 57 mV at 27 C, across RA: I(MR) = dVbe / RA (PTAT over rppd).
*   MR is the reference tail: same L and finger width as the cells' tails; VB is its gate.
*   Loop: VB up -> MR pulls D down -> QX conducts less -> more of RH's current goes into the diode QH ->
*   its mirror QY (x4) pulls VB down. VB is the only high-impedance node (dominant pole; the tails' gates
*   load it), so the loop is stable with one cell or many.
* RS takes a nearly constant current (one Vbe over RS) out of RH's: QX's current then grows faster with VDD
*   than QO's, so I(MR) falls slightly with VDD (about -1 % for +10 %). This cancels part of the tails' own
*   rise with VDD (their drain voltage follows VDD: +0.3 V gives about +3 %).
* Start-up: with VB = 0, MR is off, D rises to V(O), QX takes all of RH's current, QH/QY are off and RJ
*   pulls VB up: no zero-current state (checked at every corner by bench/bias).
* Every device sits within one Vbe of VSS: HBT Vce <= 0.8 V, nMOS Vgs = VB < 1 V at any VDD.
* RO is three series pieces 3 um wide (RO1-RO3, as the layout draws them): it carries 1.6 mA at the fast corner and
*   rppd is rated about 0.6 mA per um of width (docs/sizing.md). Three pieces of 3 um have the six heads' resistance
*   of one 1 um resistor, so they keep the resistance of the earlier single 1u/6.6u RO at every corner and
*   temperature (ngspice: 1765.8 against 1765.7 ohm at res_typ 27 C, same ratio at res_bcs/res_wcs, 27/85 C).
* Sizes: bench/bias/README.md; the cells' tails are sized from the current this copy gives (rulegrid size).
* Pins: VB (output, to the Metal2 bias track), VDD, VSS.
.SUBCKT rg_bias_1 VB VDD VSS
*.PININFO VB:O VDD:B VSS:B
RO1 VDD ROM1 VSS rppd w=3u l=6.55u m=1
RO2 ROM1 ROM2 VSS rppd w=3u l=6.55u m=1
RO3 ROM2 O VSS rppd w=3u l=6.545u m=1
QO O O VSS VSS npn13G2 Nx=8 le=0.9u we=0.07u m=1
RA O D VSS rppd w=2u l=1.5u m=1
MR D VB VSS VSS sg13_lv_nmos W=4u L=0.5u ng=2 m=1
QX H D VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u m=1
RH VDD H VSS rppd w=1u l=19u m=1
RS H VSS VSS rppd w=0.5u l=10u m=1
QH H H VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u m=1
QY VB H VSS VSS npn13G2 Nx=4 le=0.9u we=0.07u m=1
RJ VDD VB VSS rppd w=1u l=16.5u m=1
.ENDS rg_bias_1
