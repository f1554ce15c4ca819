* Pierce core: one NMOS in 15 units, PMOS current-source load, current set by VCTL
.subckt xo_core VDD VSS XIN XOUT NB VCTL VGB RNGH ENH ENL PRE

* gate coupling, 3.0 pF, ten times the 0.27 pF of the NMOS gates
XCG G XIN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* gate bias, 1.0 Mohm in eight legs, adds about 0.4 ohm of loss at 10 MHz
XRG1 VGB RG1 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG2 RG1 RG2 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG3 RG2 RG3 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG4 RG3 RG4 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG5 RG4 RG5 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG6 RG5 RG6 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG7 RG6 RG7 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRG8 RG7 G VSS sky130_fd_pr__res_high_po w=0.35 l=134
* gate precharge, shorts Rg while PRE is high after EN
* Through Rg alone the gate settles with a 3.3 us time constant and misses the servo's precharge.
XPG VGB PRE G VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS amplifier, 15 units of W=4 L=0.5, gm/ID 16 to 20 at 6 uA a unit
* Every unit stays on in both ranges. The core runs in weak inversion, where gm follows the
* current and not the width, so only the PMOS sources are switched with the range.
XN1 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN6 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN9 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN10 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN11 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN12 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN13 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN14 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN15 XOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS sources, W=16 L=1 a unit, keep 96% of their current at 0.17 V across them
* segments 8, 2 and 1 on PG
XP1 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP4 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP5 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP6 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP7 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP8 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP9 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP10 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP11 XOUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* segment 4, high range only
XP12 XOUT PG4 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP13 XOUT PG4 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP14 XOUT PG4 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP15 XOUT PG4 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* segment 4 gate switch, transmission gate to PG and pull-up to VDD
XS4N PG RNGH PG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P PG RNGL4 PG4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4U PG4 RNGH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P RNGL4 RNGH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N RNGL4 RNGH VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS diode, one unit, 6 uA at full gain
XPD PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* current control: VCTL through Mc and 83 kohm sets IC, three NB units cap it at 6 uA
* pfet_01v8_lvt on the control side keeps Mc in saturation at ss, 1.62 V, -40 C
XPA PA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC PA VCTL SC VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1 SC RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=44.6
XRS2 RS1 SL VSS sky130_fd_pr__res_high_po w=0.35 l=44.6
XML1 SL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 SL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3 SL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current floor, 0.33 uA into PG (5 uA of core current in the high range)
* An over-driven loop takes VCTL to its lower rail. Without a floor the PMOS sources then stop,
* nothing holds XOUT up, and the core's troughs enter triode.
XFL PG NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror IC down to an NMOS diode and back up into PG
XPB NC PA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM PG NC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down pull-ups on the PMOS gates
XUA PA ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUG PG ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUC NC ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* XIN DC path, 1.0 Mohm to XOUT, adds about 1.6 ohm of loss at 10 MHz
* A larger value settles XIN too slowly after EN, and XOUT follows it through Cg and Rg.
XRX1 XOUT RX1 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX2 RX1 RX2 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX3 RX2 RX3 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX4 RX3 RX4 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX5 RX4 RX5 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX6 RX5 RX6 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX7 RX6 RX7 VSS sky130_fd_pr__res_high_po w=0.35 l=134
XRX8 RX7 XIN VSS sky130_fd_pr__res_high_po w=0.35 l=134

* pin clamps, about 60 ohm at ss, 1.62 V, -40 C
XCX XOUT ENL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCI XIN ENL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
