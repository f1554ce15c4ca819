godpierce_xo negative resistance at full gain
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.option num_threads=1

* supplies and pins
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 {vdd}
REN EN0 EN 1k
VRA RA0 0 {vdd}
RRA RA0 RANGE 1k
VOV OV0 0 0
ROV OV0 OVERTONE 1k
CCLK CLK 0 50f
CRDY READY 0 50f

* crystal with the motional arms removed: C0, package and board
C0 XIN XOUT {c0}
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p
.param c0=4p

* 1 A test current across the pins
IT XOUT XIN dc 0 ac 1

XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY godpierce_xo

.control
ac lin 3 10e6 30e6
let rz = re(v(xin) - v(xout))
meas ac rhi find rz at=10e6
meas ac r3hi find rz at=30e6
let rneg_hi_ohm = -rhi
echo "rneg_hi_ohm = $&rneg_hi_ohm"
echo "re3_hi_ohm = $&r3hi"

* low range: RANGE low and the low-range crystal's C0
alterparam c0=3.5p
reset
alter VRA dc = 0
ac lin 3 5e6 15e6
let rz = re(v(xin) - v(xout))
meas ac rlo find rz at=5e6
meas ac r3lo find rz at=15e6
let rneg_lo_ohm = -rlo
echo "rneg_lo_ohm = $&rneg_lo_ohm"
echo "re3_lo_ohm = $&r3lo"
.endc
.end
