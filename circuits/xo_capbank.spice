* load capacitors: 14 pF fixed and 6 pF switched on each side, 19.5 or 39 pF on XOUT for the overtone mode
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

* overtone mode, 19.5 pF on XOUT in the high range and 39 pF in the low range, in plates of 6.5 pF
* With the board trap each value sets what XOUT's capacitance is at the overtone and at the fifth.
* It balances the overtone's negative resistance at ss_cold with the inductor at +10% against the
* fifth's at ff_hot with the inductor at -10%. Less capacitance brings the overtone near the edge
* where its negative resistance collapses, more lets the fifth's grow.
XT1 XOUT BT1 sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8
XT2 XOUT BT2 sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8
XT3 XOUT BT3 sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8
XT4 XOUT BT4 sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8
XT5 XOUT BT5 sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8
XT6 XOUT BT6 sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8

* both ranges, a switch a plate, about 25 ohm each, Q near 100 at 10 MHz
XSWT1 BT1 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT2 BT2 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT3 BT3 OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58

* low range only, OVTH and RNGL in series, about 50 ohm a plate, Q near 100 at 5 MHz
XSWT4 BT4 OVTH MT4 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT5 BT5 OVTH MT5 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWT6 BT6 OVTH MT6 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWR4 MT4 RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWR5 MT5 RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWR6 MT6 RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
.ends
