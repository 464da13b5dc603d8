* reader case: a parameter without a value
.SUBCKT inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w= l='1.0'
.ENDS
