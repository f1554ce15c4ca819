* bias: IREF switch and mirror, EN and RANGE buffers, logic rail header and its reset
.subckt xo_bias VDD VSS IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN

* EN, RANGE and OVERTONE buffers
XE1P ENL EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N ENL EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P ENH ENL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE2N ENH ENL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1P RNGL RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1N RNGL RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P RNGH RNGL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2N RNGH RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1P OVTL OVERTONE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1N OVTL OVERTONE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2P OVTH OVTL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N OVTH OVTL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IREF series switch, a transmission gate, open in power-down
XSWN IREF ENH ND VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWP IREF ENL ND VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode, five units of 2 uA, drain to gate through the switch side
XD1 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NB distribution, decoupled with 2 pF against coupling from the core
XRN ND NB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCN NB VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XNBO NB ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDO ND ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic rail header, on while EN is high
XHQ VDDQ ENL VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* VDDQ clamp in power-down
* The header's leakage would otherwise hold VDDQ near mid-rail, where the sense inverters below
* draw crossbar current.
XQCL VDDQ ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VDDQ decoupling, 1 pF
XCQ VDDQ VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* VDDQ good: two inverters on VDD sense VDDQ, then about 3.5 us of RC delay
* The delay is far longer than the rail's rise, and it is also the servo's precharge time.
XQ1P QS1 VDDQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1N QS1 VDDQ VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2P QS2 QS1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2N QS2 QS1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRQ1 QS2 RQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRQ2 RQ1 RQ2 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRQ3 RQ2 RQ3 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRQ4 RQ3 RQ4 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRQ5 RQ4 RQ5 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRQ6 RQ5 QD VSS sky130_fd_pr__res_high_po w=0.35 l=268
XCQD1 QD VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCQD2 QD VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* QD discharge in power-down
* Through the chain alone QD decays in about 7 us, so a shorter EN-low pulse released RSTN while
* VDDQ was still ramping.
XQDD QD ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RSTN = ENH and delayed VDDQ good; falls at once with EN
XA1 RSTB ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 RSTB QD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 RSTB ENH AM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4 AM QD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5 RSTN RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA6 RSTN RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates until drawn, 0.15 fF/um of met1 and met2 over the planned route
* Plain capacitors, since they stand for wiring and not for a drawn device.
CWND ND VSS 9f
CWQS1 QS1 VSS 2.25f
CWQS2 QS2 VSS 2.25f
CWQD QD VSS 4.5f
CWRSTB RSTB VSS 2.25f
CWAM AM VSS 0.75f
CWENL ENL VSS 60f
CWENH ENH VSS 60f
CWRNGL RNGL VSS 45f
CWRNGH RNGH VSS 45f
CWOVTL OVTL VSS 30f
CWOVTH OVTH VSS 45f
CWNB NB VSS 60f
CWVDDQ VDDQ VSS 22.5f
CWRSTN RSTN VSS 45f
.ends
