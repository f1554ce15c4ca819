godpierce_xo trap ringing after a kick into XOUT, overtone mode, full gain
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.include benches/include/overtone.inc
.option num_threads=1 method=trap

* supplies and pins, EN high from the start, OVERTONE high
.param hi=1 fit_hi=1m fit_lo=1T tolerance=0.9 quality=40 c0=4p
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 {vdd}
REN EN0 EN 1k
VRA RA0 0 {vdd*hi}
RRA RA0 RANGE 1k
VOV OV0 0 {vdd}
ROV OV0 OVERTONE 1k
CCLK CLK 0 50f
CRDY READY 0 50f

* overtone crystal with its motional arms removed: C0, package and board
C0 XIN XOUT {c0}
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p

* board traps, each fitted through a milliohm or left off through a teraohm
* The inductor sits at -10% and Q 40. The core damps XOUT's tank with about gm C0'/(C0' + C1),
* which gives it a Q of 1/(G w L), so the smaller inductor with the lower loss rings longest.
RFITH XOUT TH {fit_hi}
XTRAPH TH 0 trap_hi scale={tolerance} q={quality}
RFITL XOUT TL {fit_lo}
XTRAPL TL 0 trap_lo scale={tolerance} q={quality}

* kick at 0.1 us, a 0.2 V pulse of 50 ns with 5 ns edges through 1 kohm and 1 pF
* Its two edges carry equal and opposite charge, so XOUT's mean does not move. XOUT holds still from
* the operating point until the kick, so the kick comes early.
VKICK K0 0 pulse(0 0.2 0.1u 5n 5n 50n 1)
RKICK K0 K1 1k
CKICK K1 XOUT 1p

XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY godpierce_xo

.control
set wr_singlescale
set wr_vecnames

* high range
tran 2n 2.4u 0 2n
wrdata ring_hi.dat v(xout)

* low range
alterparam hi=0
alterparam c0=3.5p
alterparam fit_hi=1T
alterparam fit_lo=1m
reset
tran 2n 4.6u 0 2n
wrdata ring_lo.dat v(xout)
.endc
.end
