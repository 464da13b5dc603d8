* reader case: two devices with a multiplier
.SUBCKT inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w='0.42' l='1.0'
xp
+ Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ w='0.42' l='0.35' m=2
xq Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w='0.42' l='0.35' nrd=0.1
xr Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w='0.42' l='0.35' ad=0.1
xs Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w='0.42' l='0.35' MULT='2'
.ENDS
