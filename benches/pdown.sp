godpierce_xo power-down current
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.include benches/include/crystal.inc
.option num_threads=1 klu

* supplies; the reference stays live on its own supply
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 0
REN EN0 EN 1k
VRA RA0 0 {vdd}
RRA RA0 RANGE 1k
VOV OV0 0 0
ROV OV0 OVERTONE 1k
CCLK CLK 0 50f
CRDY READY 0 50f
XX XIN XOUT crystal_hi

* qualifier as kit-cell transistors
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY godpierce_xo

.control
* A transient, not an operating point, gives the idle current, so no latch is left metastable.
* Results are kept in variables because the second run opens a new plot.
tran 10n 4u
meas tran ihi avg i(VDD) from=2u to=4u
meas tran readyhi max v(ready) from=0.5u to=4u
meas tran clkhi max v(clk) from=0.5u to=4u
let ipd_hi = -1e9*ihi
echo "ipd_hi_na = $&ipd_hi"
set ipdhi = $&ipd_hi
set rdyhi = $&readyhi
set clkmax = $&clkhi

alter VRA dc = 0
tran 10n 4u
meas tran ilo avg i(VDD) from=2u to=4u
meas tran readylo max v(ready) from=0.5u to=4u
meas tran clklo max v(clk) from=0.5u to=4u
let ipd_lo = -1e9*ilo
echo "ipd_lo_na = $&ipd_lo"

let ipd_worse = ipd_lo
if $ipdhi > ipd_lo
  let ipd_worse = $ipdhi
end
echo "ipd_na = $&ipd_worse"
let ready_worse = readylo
if $rdyhi > readylo
  let ready_worse = $rdyhi
end
echo "ready_pd_v = $&ready_worse"
let clk_worse = clklo
if $clkmax > clklo
  let clk_worse = $clkmax
end
echo "clk_pd_v = $&clk_worse"
.endc
.end
