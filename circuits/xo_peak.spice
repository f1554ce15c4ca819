* AC-coupled NMOS source-follower peak detector with matched replica and setpoint drop
.subckt xo_peak VDD VSS XOUT NB ENH ENL PRE PREB VPK VREF

* bias diode
* W/L = 4/16: strong inversion and area, since these set the drop
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 0.25 uA sink, eight NB units in series
XBD1 PG NB BD1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD2 BD1 NB BD2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD3 BD2 NB BD3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD4 BD3 NB BD4 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD5 BD4 NB BD5 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD6 BD5 NB BD6 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD7 BD6 NB BD7 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD8 BD7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate level VB
* The upper diode matches the followers, so VREP sits one lower-diode drop above VSS.
* W/L = 1/2 raises that drop to keep the OTA's NMOS pair in its input range.
XMP1 VB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 VB VB VB1 VB1 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD1 VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VB must stay an AC ground: without this capacitor the diodes rectify the carrier current
* of the gate resistor and VB falls by up to 90 mV.
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* start-up pull on VB while PREB is low after EN, 1.3 uA at first through 1 Mohm
* The 0.25 uA branch alone takes about 10 us to charge XCB, and until then the OTA has no
* input headroom. The pull falls to about 0.6 uA near VB's level, which keeps VB's overshoot
* under 0.1 V.
XPU VPU PREB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRU1 VPU RU1 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XRU2 RU1 RU2 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XRU3 RU2 RU3 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XRU4 RU3 VB VSS sky130_fd_pr__res_high_po w=0.35 l=269

* coupling from XOUT
* 0.46 pF at cap high
XCC GATE XOUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* corner 0.76 MHz at tt, 0.52 to 0.97 MHz from ff with res and cap high to ss with both low;
* a lower one lets XOUT's mean into VPK
XRB1 VB RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRB4 RB3 GATE VSS sky130_fd_pr__res_high_po w=0.35 l=130

* follower
* Body tied to source in an isolated p-well: the layout needs the deep n-well under XMF,
* XMR and XMD2.
* W/L = 8, near weak inversion at the crest
XMF VDD GATE VPK VPK sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold capacitor, release pole near 110 kHz
XCH VPK VSS sky130_fd_pr__cap_mim_m3_1 w=57 l=57

* follower bias
XBF1 VPK NB BF1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF2 BF1 NB BF2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF3 BF2 NB BF3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF4 BF3 NB BF4 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF5 BF4 NB BF5 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF6 BF5 NB BF6 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF7 BF6 NB BF7 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF8 BF7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica follower, no AC on its gate
XMR VDD VB VREP VREP sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica bias, 0.25 uA plus the returned 0.5 uA
XBRA1 VREP NB BRA1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA2 BRA1 NB BRA2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA3 BRA2 NB BRA3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA4 BRA3 NB BRA4 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA5 BRA4 NB BRA5 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA6 BRA5 NB BRA6 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA7 BRA6 NB BRA7 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRA8 BRA7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB1 VREP NB BRB1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB2 BRB1 NB BRB2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB3 BRB2 NB BRB3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB4 BRB3 NB BRB4 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB5 BRB4 NB BRB5 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB6 BRB5 NB BRB6 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB7 BRB6 NB BRB7 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRB8 BRB7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC1 VREP NB BRC1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC2 BRC1 NB BRC2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC3 BRC2 NB BRC3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC4 BRC3 NB BRC4 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC5 BRC4 NB BRC5 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC6 BRC5 NB BRC6 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC7 BRC6 NB BRC7 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRC8 BRC7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* setpoint drop
* 299 mV, the detector's own VPK - VREP at 0.85 Vpp
XMP2 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1 VREF RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=169
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.35 l=169
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.35 l=169
XRS4 RS3 VREP VSS sky130_fd_pr__res_high_po w=0.35 l=169

* VPK held at VREP while PRE is high
* XOUT's first excursion after EN would otherwise charge the hold capacitor above VREF, and the
* 0.25 uA follower bias takes microseconds to release it.
XHN VPK PRE VREP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP VPK PREB VREP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
XMS0 PG ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 VB ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 VPK ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* no wire-load estimate; the benches load VPK and VREF
.ends
