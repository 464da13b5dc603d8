* reader case: a subcircuit that is never closed
.SUBCKT inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w='0.42' l='1.0'
