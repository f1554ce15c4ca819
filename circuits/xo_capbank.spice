* load capacitors: 14 pF fixed and 6 pF switched on each side, 28 pF on XOUT for the overtone mode
.subckt xo_capbank VSS XIN XOUT RNGL OVTH

* fixed, 14 pF a side in two plates of 7 pF
XF1 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XF2 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XF3 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XF4 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1

* switched, 6 pF a side, low range only
XS1 XIN BI sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7
XS2 XOUT BO sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7

* bottom switches, W=40 gives about 25 ohm, so the 6 pF keeps a Q above 100 at 5 MHz
XSWI BI RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWO BO RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58

* overtone mode, 28 pF on XOUT in four plates of 7 pF
* With the board trap this leaves XOUT a small capacitance at the overtone and a large one at
* the fifth, which keeps the fifth's negative resistance under half of R5.
XT1 XOUT BT1 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XT2 XOUT BT2 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XT3 XOUT BT3 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XT4 XOUT BT4 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1

* a switch a plate, about 25 ohm each, Q near 90 at 10 MHz
XSWT1 BT1 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT2 BT2 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT3 BT3 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT4 BT4 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
.ends
