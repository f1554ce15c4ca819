* AC-coupled self-biased squarer with released clock and ready gates
.subckt xo_squarer VDD VSS XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY

* enable complement
* Logic PMOS use L = 0.2 um, because the kit's pfet_01v8 at 0.15 um leaks about 50 nA/um at ff, 85 C.
XENN ENB ENH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP ENB ENH VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coupling capacitor, bottom plate on XIN
* 11 x 11 um stays under 0.3 pF at the high capacitance corner
XCC G XIN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* bias resistor from the replica, 4 x 0.38 Mohm
* 1.5 Mohm with about 0.32 pF on G puts the high-pass corner near 320 kHz and settles G to 10 mV
* in 2 to 2.5 us after ENH rises
XRB1 VB RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=385
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=385
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=385
XRB4 RB3 G VSS sky130_fd_pr__res_high_po w=0.35 l=385

* shared header of replica and first inverter
* One header keeps both on the same supply node, so its drop does not offset the trip points.
* It is a standard pfet because the LVT pfet leaks about 0.4 uA/um at ff, 85 C.
XHDR VH ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica, input tied to output
* LVT, because standard devices carry only 0.04 uA at the trip point at ss, -40 C, 1.62 V
* W/L of 1/2 and 3/2 for 9 uA at tt, drawn at L = 3 um for matching
* At L = 2 um the trip points of replica and first inverter differed by 3.4 mV sigma at ss_cold.
XRPN VB VB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPP VB VB VH VH sky130_fd_pr__pfet_01v8_lvt W=4.5 L=3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* power-down pull-downs on VB and A1 keep CKRAW and CLK low
XRPD VB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter, matched to the replica: same size and orientation, placed beside it
XI1N A1 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI1P A1 G VH VH sky130_fd_pr__pfet_01v8_lvt W=4.5 L=3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XI1D A1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, Schmitt trigger
* With the crystal at rest G sits at the trip point and drifts through it in microseconds.
* Hysteresis of 0.1 to 0.2 V at A1 (a few mV at G) turns that drift into whole CKRAW edges,
* because a slow CKRAW edge leaves the qualifier's flops transparent and corrupts the count.
* L = 1 um, so the centre follows the L = 3 um replica over the corners
XI2N1 S2N A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XI2N2 A2 A1 S2N VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XI2P1 S2P A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P2 A2 A1 S2P VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feedback pair sets the hysteresis
XI2NF S2N A2 VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2PF S2P A2 VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage drives CKRAW and the clock gate
* No wire loads in this cell. The benches load CKRAW with 10 fF and CLK with 50 fF.
XI3N CKRAW A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3P CKRAW A2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock gate, CKRAW nearest the output
XG1N CLKB CKRAW GS1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2N GS1 RELEASE GS2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3N GS2 RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG1P CLKB CKRAW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P CLKB RELEASE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3P CLKB RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver into 50 fF
XDON CLK CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDOP CLK CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ready gate
* RDYQ can float in power-down. RSTN low then opens the stack and holds READY low.
XRG1N READYB RDYQ RS1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG2N RS1 RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG1P READYB RDYQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG2P READYB RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRON READY READYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROP READY READYB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimates until drawn, 0.15 fF/um of met1 and met2 over the planned route
* Plain capacitors, since they stand for wiring and not for a drawn device.
CWG G VSS 2.25f
CWVB VB VSS 9f
CWVH VH VSS 6f
CWA1 A1 VSS 18f
CWA2 A2 VSS 6f
CWENB ENB VSS 15f
CWCKRAW CKRAW VSS 9f
CWCLKB CLKB VSS 3f
CWREADYB READYB VSS 3f
.ends
