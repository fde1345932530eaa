* no subckt of the cell asked for
.SUBCKT rg_other A VDD VSS
.ENDS rg_other
