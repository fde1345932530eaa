* wirecap: test wires only (no devices); pins A B N C D. Written by hand for the wire-capacitance bench.
.SUBCKT wirecap A B N C D
.ENDS wirecap
