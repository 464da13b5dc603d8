* reader case: one inverter, split over lines as Hdl21 writes it and on one line
.SUBCKT inv
+ A Y VDD VSS
* No parameters

xn
+ Y A VSS VSS
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.42' l='1.0'

XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ENDS inv
