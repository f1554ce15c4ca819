godpierce_xo CLK duty cycle at 10 and 5 MHz
.option num_threads=1 method=trap reltol=2e-4

* supply and controls
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS ENH 1k
VRST RSTS 0 {vdd}
RRST RSTS RSTN 1k
VREL RELS 0 {vdd}
RREL RELS RELEASE 1k
VRDY RDYS 0 {vdd}
RRDY RDYS RDYQ 1k

* crystal pin: source impedance and the load capacitors
VSRC SRC 0 SIN(0.85 0.3 10e6 0 0 0)
RSRC SRC XIN 1k
CXIN XIN 0 20p

XDUT VDD 0 XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY xo_squarer

* loads: flop clock pin and wire, CLK load, logic input
CCKRAW CKRAW 0 10f
CCLK CLK 0 50f
CREADY READY 0 5f

* trip-point probe, a current into G through the 1.5 Mohm bias resistor, zero in the transients
IG 0 xdut.G DC 0

.control
set wr_singlescale
set wr_vecnames

* The 1 kohm source and 20 pF load form a low-pass, so the source is raised to give the swing at XIN.
* The bias starts settled from the operating point; the sine's start moves G's mean, which decays
* with the 0.5 us high-pass time constant, so the post script measures ten cycles from 2 us.
* No frequency is measured, so the step is 100 points a cycle. The duty follows G's mean, which sits
* on a 1.5 Mohm node and keeps each step's Newton error, so the deck runs at reltol 2e-4 rather than
* 1e-3. At 1e-3 a step this long moves the duty by tenths of a percent.
save v(clk) v(xin)
alter @vsrc[sin] = [ 0.85 0.4854 10e6 0 0 0 ]
tran 1n 3.15u 0 1n
wrdata duty_10_0.6.dat v(clk) v(xin)

alter @vsrc[sin] = [ 0.85 0.9708 10e6 0 0 0 ]
tran 1n 3.15u 0 1n
wrdata duty_10_1.2.dat v(clk) v(xin)

alter @vsrc[sin] = [ 0.85 0.3555 5e6 0 0 0 ]
tran 2n 4.3u 0 2n
wrdata duty_5_0.6.dat v(clk) v(xin)

alter @vsrc[sin] = [ 0.85 0.7110 5e6 0 0 0 ]
tran 2n 4.3u 0 2n
wrdata duty_5_1.2.dat v(clk) v(xin)

* first inverter's trip point, where A1 equals G, against the replica's VB
* A sweep in 2 nA steps finds the crossing, and a sweep in 0.1 nA steps over 3 nA either side of it
* reads G and VB there.
save v(xdut.a1) v(xdut.g) v(xdut.vb)
alter @vsrc[sin] = [ 0.85 0 10e6 0 0 0 ]
dc IG -60n 60n 2n
let across = v(xdut.a1) - v(xdut.g)
meas dc itrip when across=0
let low = 0.1n*floor(itrip/0.1n) - 3n
let high = low + 6.1n
dc IG $&low $&high 0.1n
let across = v(xdut.a1) - v(xdut.g)
meas dc vm1 find v(xdut.g) when across=0
meas dc vb1 find v(xdut.vb) when across=0
let offset = (vm1 - vb1)*1000
echo "trip_offset_mv = $&offset"
.endc
.end
