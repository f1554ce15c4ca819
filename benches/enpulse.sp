godpierce_xo EN low for 1 us while oscillating, high range
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.include $ROOT/benches/include/qualifier_cosim.inc
* KLU and device bypass take a quarter off the run. boot keeps KLU alone, since with bypass it did
* not converge where it resumes.
.option num_threads=1 method=trap klu bypass=1

* supplies and pins
* EN rises at 1 us, falls at 12 us for 1 us, and returns at 13 us, with 5 ns edges.
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 pwl(0 0 1u 0 1.005u {vdd} 12u {vdd} 12.005u 0 13u 0 13.005u {vdd})
REN EN0 EN 1k
VRA RA0 0 {vdd}
RRA RA0 RANGE 1k
VOV OV0 0 0
ROV OV0 OVERTONE 1k
CCLK CLK 0 50f
CRDY READY 0 50f

* crystal, its motional arm seeded with 700 V on C1, released at EN
* Through sqrt(L1/C1) = 884 kohm that rings at 0.79 mA, a little above the regulated motional
* current, so the core is oscillating near its regulated swing when EN falls at every corner.
RM1 XIN M1 40
LM1 M1 M2 14.07m
CM1 M2 M5 18f
VSEED M5 XOUT pwl(0 700 1u 700 1.01u 0)
RM3 XIN M3 360
LM3 M3 M4 14.07m
CM3 M4 XOUT 2f
C0 XIN XOUT 4p
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p

* analog blocks as transistors, the qualifier through d_cosim
* The kit-cell qualifier needs steps of 0.1 ns at the squarer's edges, or its flops lose their
* state, which would take hours over 1024 cycles. Its power-up with RSTN held low is qual_power's.
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog

.control
set wr_singlescale
set wr_vecnames
* No frequency or swing is measured after the pulse, so the step is 25 points a cycle.
* ngspice lowers trtol to 1 for the whole circuit when it holds XSPICE devices, here the
* qualifier's bridges. xtrtol keeps the default of 7, as in the decks without the qualifier.
set xtrtol=7
* The run stops 1 us after READY first rises, once both figures can be read.
save v(en) v(rstn) v(vddq) v(clk) v(ready) v(xout)
stop when v(ready) > 0.8
tran 4n 135u 0 4n
let tnow = time[length(time)-1]
if tnow < 134u
  delete all
  let tnext = tnow + 1u
  stop when time > $&tnext
  resume
end
wrdata enpulse.dat v(en) v(rstn) v(vddq) v(clk) v(ready) v(xout)
.endc
.end
