* a cell that breaks each rule once, for the structure test
.subckt cell_bad IN OUT VDD VSS
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; no junctions
c1 OUT VSS 200f ; ideal load
xu IN OUT opamp ; not a kit device
.ends cell_bad
