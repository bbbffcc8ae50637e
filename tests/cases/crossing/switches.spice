* switches stand-in for the crossing script tests, with the port list on two lines
.subckt switches VDD VSS VCM VREF P R Q SUM
+ S1SEL S2SEL S3SEL
Xs3_vcm_n_1 Q S3SEL VCM VCM sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.55 as=0.55 pd=3.1 ps=3.1
.ends switches
