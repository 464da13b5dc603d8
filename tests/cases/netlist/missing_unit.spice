* reader case: a row whose unit subcircuit is not in the file
.SUBCKT gm_row A0 B0 OUTP OUTN VDD VSS
x0 A0 B0 OUTP OUTN VDD VSS gm_unit
.ENDS
