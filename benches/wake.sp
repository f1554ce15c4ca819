godpierce_xo wake from EN with the crystal at rest
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.option num_threads=1 method=trap klu

* supplies and pins; EN rises at 2 us with a 5 ns edge
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 pwl(0 0 2u 0 2.005u {vdd})
REN EN0 EN 1k
VRA RA0 0 {vdd}
RRA RA0 RANGE 1k
CCLK CLK 0 50f
CRDY READY 0 50f
* static part of the crystal, package and board
* The motional arm carries no DC. Left in, the EN step would start the oscillation, and the run
* would measure start-up rather than the bias settling.
.param c0=4p
C0 XIN XOUT {c0}
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p

XDUT VDD 0 XIN XOUT IREF EN RANGE CLK READY godpierce_xo

.control
set wr_singlescale
set wr_vecnames
tran 20n 302u 0 50n
wrdata wake_hi.dat v(xout) v(xdut.xa.xsq.g) v(xdut.xa.xsq.vb) v(clk) v(ready) v(xdut.release) v(xdut.rstn) v(xdut.vddq) v(xdut.ampok) v(xin)

* low range
alterparam c0=3.5p
reset
alter VRA dc = 0
tran 20n 302u 0 50n
wrdata wake_lo.dat v(xout) v(xdut.xa.xsq.g) v(xdut.xa.xsq.vb) v(clk) v(ready) v(xdut.release) v(xdut.rstn) v(xdut.vddq) v(xdut.ampok) v(xin)
.endc
.end
