godpierce_xo boot from EN, high range
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.include $ROOT/benches/include/qualifier_cosim.inc
.option num_threads=1 method=trap klu

* supplies and pins; EN rises at 2 us with a 5 ns edge
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 pwl(0 0 2u 0 2.005u {vdd})
REN EN0 EN 1k
VRA RA0 0 {vdd}
RRA RA0 RANGE 1k
VOV OV0 0 0
ROV OV0 OVERTONE 1k
CCLK CLK 0 50f
CRDY READY 0 50f

* crystal, its motional arm seeded with 55 V on C1, released at EN
* Through sqrt(L1/C1) = 884 kohm that rings at 62 uA, under 10% of the regulated motional current
* of about 0.65 mA, so the swing starts under 10% of the regulated swing.
RM1 XIN M1 40
LM1 M1 M2 14.07m
CM1 M2 M5 18f
VSEED M5 XOUT pwl(0 55 2u 55 2.01u 0)
RM3 XIN M3 360
LM3 M3 M4 14.07m
CM3 M4 XOUT 2f
C0 XIN XOUT 4p
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p

* analog blocks as transistors, the qualifier through d_cosim
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog

.control
set wr_singlescale
set wr_vecnames
save v(xout) v(xin) v(clk) v(ampok)

* ngspice lowers trtol to 1 for the whole circuit when it holds XSPICE devices, here the
* qualifier's bridges. xtrtol keeps the default of 7, as in the decks without the qualifier, with
* steps of at most T/50, which this run needs for the swing but not for a frequency.
set xtrtol=7
* The run stops once CLK has run for 500 cycles and XOUT's swing over its last 5 us is within 0.8%
* of that 45 us earlier, checked every 5 us. The post script then judges the drift over those 500
* cycles against 1%, and reads it about 0.1% above this window's figure.
stop when time > 330u
tran 2n 450u 0 2n
let held = 0
let tnow = time[length(time)-1]
while held = 0
  let t1 = tnow - 50u
  let t2 = tnow - 45u
  let t3 = tnow - 5u
  meas tran early pp v(xout) from=$&t1 to=$&t2
  meas tran late pp v(xout) from=$&t3 to=$&tnow
  meas tran clk_early max v(clk) from=$&t1 to=$&t2
  let drift = abs(late / early - 1)
  if (drift < 0.008) and (clk_early > 0.8)
    let held = 1
  else
    if tnow > 440u
      let held = 1
    else
      delete all
      let tnext = tnow + 5u
      stop when time > $&tnext
      resume
      let tnow = time[length(time)-1]
    end
  end
end
let end_us = tnow * 1e6
echo "boot_end_us = $&end_us"
wrdata boot.dat v(xout) v(xin) v(clk) v(ampok)
.endc
.end
