* comparator stand-in for the crossing script tests, with the port list on two lines
.subckt comparator VDD VSS IBIAS INP
+ INN CLK CMP
Xtail_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.55 as=0.55 pd=3.1 ps=3.1
.ends comparator
