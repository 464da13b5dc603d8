* reader case: an instance with one net too few
.SUBCKT gm_unit A B OUTP OUTN VDD VSS
xna OUTN A VSS VSS sky130_fd_pr__nfet_01v8_lvt w='0.42' l='1.0'
.ENDS
.SUBCKT gm_row A0 B0 OUTP OUTN VDD VSS
x0 A0 B0 OUTP OUTN VDD gm_unit
.ENDS
