* inverter written to the cell rules, for the structure test
.subckt cell_good IN OUT VDD VSS
* pull-up, 1 um for a symmetric edge
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 nf=1 ad={0.42 * 0.29} as=0.1218 pd=1.42 ps=1.42 ; minimum width
xc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF load
xb IN OUT VDD VSS cell_buffer ; project cell
.ends cell_good

.subckt cell_buffer A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
.ends cell_buffer
