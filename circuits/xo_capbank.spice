* load capacitors: 14 pF and 6 pF switched a side, and the overtone mode's plates
.subckt xo_capbank VSS XIN XOUT RNGL OVTH OVTL

* XIN, 14 pF in two plates of 7 pF, each with its own ground return
* In the high range's overtone mode XIN keeps the lossy plate alone. Its smaller capacitance raises
* the core's negative resistance, and the plate's resistor adds a real part that is flat in frequency,
* which takes more from the fifth overtone (2.8 times weaker) than from the third.
XF1 XIN BL sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XF2 XIN BK sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1

* lossy return, an NMOS in triode of about 380 ohm, w R C near 0.3 at the fifth so the loss stays flat
* A MOS rather than poly, because its resistance falls at ss_cold (about 320 ohm) and rises at ff_hot
* (about 440 ohm), where the overtone is weakest and the fifth strongest. Poly moves the other way.
XRL BL OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* returns closed unless high range and overtone mode, OVTL or RNGL
* W=80 gives about 10 ohm, which costs about 2.5 ohm of the fundamental mode's negative resistance.
XBLO BL OVTL VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=12.76 pd=92.64 ps=99.9
XBLR BL RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=12.76 pd=92.64 ps=99.9
XBKO BK OVTL VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=12.76 pd=92.64 ps=99.9
XBKR BK RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=12.76 pd=92.64 ps=99.9

* XOUT, 14 pF fixed in two plates of 7 pF
XF3 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XF4 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1

* switched, 6 pF a side, low range only
XS1 XIN BI sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7
XS2 XOUT BO sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7

* bottom switches, W=40 gives about 25 ohm, so the 6 pF keeps a Q above 100 at 5 MHz
XSWI BI RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58
XSWO BO RNGL VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.58

* overtone mode, 18 pF on XOUT in the high range (three plates of 6 pF) and 39 pF in the low range
* (three more of 7 pF). With the board trap each value sets what XOUT's capacitance is at the overtone
* and at the fifth. Less capacitance brings the overtone near the edge where its negative resistance
* collapses at ff_hot with the inductor at -10%, more lets the fifth's grow.
XT1 XOUT BT1 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7
XT2 XOUT BT2 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7
XT3 XOUT BT3 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7
XT4 XOUT BT4 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XT5 XOUT BT5 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1
XT6 XOUT BT6 sky130_fd_pr__cap_mim_m3_1 w=59.1 l=59.1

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

* wire load estimates until drawn, 0.15 fF/um of met1 and met2 over the planned route
* Plain capacitors, since they stand for wiring and not for a drawn device.
CWBI BI VSS 4.5f
CWBO BO VSS 4.5f
CWBL BL VSS 4.5f
CWBK BK VSS 4.5f
CWBT1 BT1 VSS 4.5f
CWBT2 BT2 VSS 4.5f
CWBT3 BT3 VSS 4.5f
CWBT4 BT4 VSS 4.5f
CWBT5 BT5 VSS 4.5f
CWBT6 BT6 VSS 4.5f
CWMT4 MT4 VSS 1.5f
CWMT5 MT5 VSS 1.5f
CWMT6 MT6 VSS 1.5f
CWXIN XIN VSS 30f
CWXOUT XOUT VSS 30f
.ends
