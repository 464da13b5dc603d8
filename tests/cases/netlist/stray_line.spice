* reader case: a line that is no card of the netlist
.SUBCKT inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w='0.42' l='1.0'
Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w='0.42' l='0.35'
.ENDS
