* five-transistor OTA with resistive load and output pole, and the AMPOK flag
.subckt xo_ota VDD VSS VPK VREF NB ENH ENL RSTN OVTH VCTL AMPOK

* tail, one NB unit (2 uA)
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, VREF on the diode side
* W/L = 16, near weak inversion; lvt for the headroom above the tail at the detector's levels
XM1 DIO VREF SA VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 VCTL VPK SB VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair degeneration, 40 kohm a side
* gm Rs near 1 halves the OTA's gain and brings the amplitude loop's gain into 10 to 30 at
* every corner, at a cost of 40 mV of input headroom. The full-scale current is
* unchanged.
XRDA SA TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRDB SB TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=43

* mirror 1:2
* The second output unit puts VCTL near 0.75 V with VPK = VREF, inside the core's control
* range, where a 1:1 mirror would leave it at the bottom.
* W = 24 um, weak inversion for the VDD rail
XMP1 DIO DIO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2 VCTL DIO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP3 VCTL DIO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* load, sets gain near 8
XRL1 VCTL RL1 VSS sky130_fd_pr__res_high_po w=0.35 l=150
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.35 l=150
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.35 l=150
XRL4 RL3 RLS VSS sky130_fd_pr__res_high_po w=0.35 l=150
* open until RSTN
XMRL RLS RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pole near 110 kHz
* the core's 100 fF of gate is left to the bench
XCO VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* AMPOK threshold, VDD - 0.35 V
XRT1 VDD RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=195
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=195
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.35 l=195
XRT4 RT3 VTH VSS sky130_fd_pr__res_high_po w=0.35 l=195
* 0.5 uA, four NB units in series
XBT1 VTH NB BT1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2 BT1 NB BT2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT3 BT2 NB BT3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT4 BT3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, VCTL on the diode side
XM5 CD VCTL CT VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 C1 VTH CT VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 CD CD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 C1 CD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* comparator tail, 0.5 uA
XBC1 CT NB BC1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC2 BC1 NB BC2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC3 BC2 NB BC3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC4 BC3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplitude comparator, overtone mode only
* In the overtone mode the core's full-gain swing at ss_cold lies below the detector's setpoint,
* so VCTL stays on its rail. A1 falls once VPK is within 170 to 200 mV of VREF over the corners,
* 0.40 to 0.43 Vpp at XOUT, and AMPOK rises with it. The offset is the 0.5 uA sink times half of
* the 670 kohm between the sources, plus the body effect on the VREF side's higher source.
* W/L = 4, weak inversion at 0.25 uA a side; lvt for the headroom above the sink at VPK's level
XMA1 A1 VPK AS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 AD VREF AR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror as the AMPOK comparator's
XPA1 AD AD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 A1 AD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset resistor, 670 kohm in four pieces as the threshold string
XRA1 AR RA1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRA4 RA3 AS VSS sky130_fd_pr__res_high_po w=0.35 l=185
* sink on the VPK side, 0.5 uA as four NB units, switched off in the fundamental mode
XSA1 AS OVTH AW VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA1 AW NB BA1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA2 BA1 NB BA2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA3 BA2 NB BA3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA4 BA3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A1 high until RSTN and in the fundamental mode
XMS7 A1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 A1 OVTH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* C1 falls only to the comparator's tail level, so only an lvt PMOS turns on from it. The
* header XMS6 removes that device's leakage in power-down.
XMS6 C2H ENL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 C2 C1 C2H VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* or the amplitude comparator, the same device on the same header
XMPA C2 A1 C2H VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second-stage load, 0.5 uA
XBS1 C2 NB BS1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS2 BS1 NB BS2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS3 BS2 NB BS3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS4 BS3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
* L = 0.5 um: at 0.15 um the PMOS leaks about 50 nA/um at ff, 85 C
XMN8 C3 C2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 C3 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 AMPOK C3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 AMPOK C3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down: mirrors off
XMS1 DIO ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 CD ENH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCTL at VDD and AMPOK low until RSTN
* The detector's levels need about 2 us after EN to reach the pair's input range, so the core
* starts at full current and AMPOK cannot rise while the OTA's output is not yet valid.
XMS2 VCTL RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 C1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 C2 ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* no wire-load estimate; the benches load VCTL and AMPOK

* wire load estimates until drawn, 0.15 fF/um of met1 and met2 over the planned route
* Plain capacitors, since they stand for wiring and not for a drawn device.
CWTAIL TAIL VSS 4.5f
CWSA SA VSS 2.25f
CWSB SB VSS 2.25f
CWDIO DIO VSS 6f
CWRLS RLS VSS 1.5f
CWVTH VTH VSS 6f
CWCT CT VSS 3f
CWCD CD VSS 3f
CWC1 C1 VSS 4.5f
CWC2H C2H VSS 1.5f
CWC2 C2 VSS 3f
CWC3 C3 VSS 2.25f
CWA1 A1 VSS 3f
CWAD AD VSS 3f
CWAS AS VSS 1.5f
CWAR AR VSS 1.5f
CWAW AW VSS 0.75f
CWVCTL VCTL VSS 22.5f
CWAMPOK AMPOK VSS 15f
.ends
