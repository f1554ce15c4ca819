* XOUT DC servo: PI amplifier that holds the mean of XOUT at 0.47 VDD through VGB
.subckt xo_servo VDD VSS XOUT XIN NB ENH ENL RSTN OVTH OVTL VGB PRE PREB

* reference, 0.47 VDD from a 400 kohm divider
* The switch is a header, so VR falls to VSS in power-down and no current runs from the
* divider through the sense resistors into the clamped XOUT.
XRHD RH ENL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT1 RH RT1 VSS sky130_fd_pr__res_high_po w=0.5 l=162.1
XRT2 RT1 VR VSS sky130_fd_pr__res_high_po w=0.5 l=162.1
XRB1 VR RB1 VSS sky130_fd_pr__res_high_po w=0.5 l=143.6
XRB2 RB1 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=143.6

* sense: 1 Mohm from XOUT and 0.57 Mohm to VR scale the error by 0.4 and load XOUT by 0.4 ohm at 10 MHz
XRS1 XOUT RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRS4 RS3 F VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRS5 F RS5 VSS sky130_fd_pr__res_high_po w=0.35 l=305
XRS6 RS5 VR VSS sky130_fd_pr__res_high_po w=0.35 l=305
* sense pole near 270 kHz, seven times the servo crossover
XCF F VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* tail, about 160 nA: an NB unit scaled by W/L 0.067 into a PMOS mirror
* 120 nA left the crossover at 30 kHz at ss, 1.62 V, 85 C, under five times the amplitude loop's.
XNT PT NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.67 L=10 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
XPT PT PT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT2 TAIL PT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair in weak inversion, Gm about 2 uS; lvt keeps the tail saturated at ss, 1.62 V, -40 C
* The PI network makes the DC gain the proportional gain times Rout/RZ, so L = 8 um on the pair
* and the mirror raises Rout until XOUT's mean moves under 20 mV across the swing range.
XM1 D1 F TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 VGB VR TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 VGB D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PI network: 2 Mohm and 6 pF, zero near 13 kHz
XRZ1 VGB RZ1 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ6 RZ5 RZ6 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ7 RZ6 RZ7 VSS sky130_fd_pr__res_high_po w=0.35 l=268
XRZ8 RZ7 Z VSS sky130_fd_pr__res_high_po w=0.35 l=268
XCZ Z VSS sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* precharge while RSTN is still low after EN
* VGB and the PI capacitor start at the gate voltage of one core unit at its full 6 uA, so XOUT
* does not rail while the 160 nA amplifier slews 6 pF.
XPN1 PRE ENL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN2 PRE RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPP1 PRE ENL PP1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP2 PP1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of one core unit, fed 6 uA by three NB units through a PMOS mirror, on only in precharge
XRR1 RPD NB RR VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR2 RPD NB RR VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR3 RPD NB RR VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSW RR PRE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPD RPD RPD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPM VREP RPD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRND VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPU RPD PRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica at 5.3 uA in the overtone mode, between the two ranges' balance points
* The servo's low-frequency gain is small with the trap fitted, so VGB must start near its final
* level. At 6 uA the low range (11 source units against 15 NMOS units) left XOUT 40 mV low for
* tens of microseconds after PRE.
XRK1 VREP NB RKS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XRK2 RKS PX VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge switches on VGB and the PI capacitor
XSGN VREP PRE VGB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSGP VREP PREB VGB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSZN VREP PRE Z VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSZP VREP PREB Z VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* XIN precharge to 0.47 VDD from a divider of a tenth of VR's, 46 uA while PRE is high
* XIN's only DC path is 1 Mohm from XOUT into about 25 pF, which settles in 100 us.
XXH XH PREB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XXT XH XM VSS sky130_fd_pr__res_high_po w=0.5 l=32.42
XXB XM VSS VSS sky130_fd_pr__res_high_po w=0.5 l=28.72
XXN XM PRE XIN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXP XM PREB XIN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* overtone mode: a lead from XOUT into VGB, and the pair at half its tail
* The trap's 1 nF DC block on XOUT moves the pole of Rg into the core's gate down to 30 to 50 kHz.
* A 100 kohm and 4 pF path from XOUT then carries the loop through its crossover above that
* pole. The pair's PI path lags there, so 80 nA of its tail is taken away to keep it under the lead.
XTH1 TAIL NB THS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=13.3 nf=1 ad=0.131 as=0.131 pd=1.48 ps=1.48
XTH2 THS OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The switch sits on XOUT, so the lead does not load the crystal in the fundamental mode.
XLN XOUT OVTH LD0 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP XOUT OVTL LD0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL LD0 LD1 VSS sky130_fd_pr__res_high_po w=0.35 l=106.7
XCL VGB LD1 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* 0.7 pF on VGB with the 100 kohm cuts the carrier on VGB to 0.15 to 0.23 of XOUT's at 10 MHz
XCV VGB BV sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
XSV BV OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* XOUT precharge in the overtone mode, gated by PRE and OVTH
XPXA PXB PRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXB PXB OVTH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXC PXB PRE PXN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXD PXN OVTH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXE PX PXB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXF PX PXB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.47 VDD divider on XOUT, 1.1 and 1.0 kohm
* About 560 ohm with the switches charges the trap's 1 nF block through its inductor with a time
* constant of 0.53 to 0.66 us over the corners, five of them within the shortest precharge window
* (2.7 us at ff_hot). It draws up to 3 mA for those few microseconds, only in the overtone mode.
* The header is 0.35 um long because at 0.15 um it leaked 1.7 uA into the clamped XOUT at ff_hot.
XOH OH PXB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XOT OH XOUT VSS sky130_fd_pr__res_high_po w=5.73 l=18.26
XOB XOUT OB VSS sky130_fd_pr__res_high_po w=5.73 l=16.33
XOL OB PX VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* power-down: VGB and the tail mirror off
XPDG VGB ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDT PT ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates until drawn, 0.15 fF/um of met1 and met2 over the planned route
* Plain capacitors, since they stand for wiring and not for a drawn device.
CWRH RH VSS 1.5f
CWVR VR VSS 9f
CWF F VSS 4.5f
CWPT PT VSS 3f
CWTAIL TAIL VSS 3f
CWD1 D1 VSS 3f
CWZ Z VSS 4.5f
CWPP1 PP1 VSS 0.75f
CWRR RR VSS 2.25f
CWRPD RPD VSS 4.5f
CWVREP VREP VSS 9f
CWXH XH VSS 3f
CWXM XM VSS 6f
CWBV BV VSS 3f
CWLD0 LD0 VSS 3f
CWLD1 LD1 VSS 3f
CWOB OB VSS 1.5f
CWOH OH VSS 1.5f
CWPX PX VSS 3f
CWPXB PXB VSS 4.5f
CWPXN PXN VSS 1.5f
CWRKS RKS VSS 1.5f
CWTHS THS VSS 1.5f
CWVGB VGB VSS 30f
CWPRE PRE VSS 45f
CWPREB PREB VSS 45f
.ends
