* OTA stand-in for the crossing script tests, with the port list on two lines
.subckt ota VDD VSS IBIAS
+ INP INN OUT
Xin_p_1 F1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 nf=1 ad=0.55 as=0.55 pd=3.1 ps=3.1
.ends ota
