* a resistor and a MOS under one instance name
.subckt twice A B VSS
XR1 A N1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR1 N1 B N1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
