* reader case: a width that is no number
.SUBCKT inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w='0.4x2' l='1.0'
.ENDS
