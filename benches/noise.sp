godpierce_xo noise at XOUT for the phase-noise estimate, high range
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
* KLU gives wrong .noise results, so the deck asks for the sparse solver and the post script
* checks the log for it.
.option num_threads=1 sparse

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

* crystal with the motional arm removed: C0, package, board and third-overtone arm
C0 XIN XOUT 4p
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p
RM3 XIN M3 360
LM3 M3 M4 14.07m
CM3 M4 XOUT 2f

* leaf blocks as in godpierce_xo_analog, with the core's supply through VCORE
XBIAS VDD 0 IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN xo_bias
VCORE VDD VDDC 0
XCORE VDDC 0 XIN XOUT NB VCTL VGB RNGH ENH ENL PRE xo_core
XSERVO VDD 0 XOUT XIN NB ENH ENL RSTN OVTH OVTL VGB PRE PREB xo_servo
XBANK 0 XIN XOUT RNGL OVTH OVTL xo_capbank
XPEAK VDD 0 XOUT NB ENH ENL PRE PREB VPK VREF xo_peak
XOTA VDD 0 VPK VREF NB ENH ENL RSTN OVTH VCTLO AMPOK xo_ota
XSQ VDD 0 XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY xo_squarer
RREL RELEASE 0 1k
RRDY RDYQ 0 100k
CCLK CLK 0 50f
CRDY READY 0 50f
CCK CKRAW 0 10f

* VCTL held at the regulated core current, the OTA's output left open
* With VCTL held, the OTA's noise is left out. It reaches the carrier as amplitude noise.
ROPEN VCTLO 0 1e12
VHOLD VHOLD 0 1.2
RHOLD VHOLD VCTL 1k

* test currents into the pins for the impedances, IY also the noise input
IX 0 XIN dc 0 ac 0
IY 0 XOUT dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* noise densities in V^2/Hz, so a device's negative noise power shows as a negative number
set sqrnoise

* regulated core current from the architecture's budget: 20 uA, 24 uA with its mirrors
* Under ngbehavior=hsa most sweep points need gmin stepping, so a coarse sweep finds the 50 mV
* bracket and the 5 mV sweep runs inside it. Its points and interpolation are the full sweep's.
dc VHOLD 0.3 1.6 0.05
meas dc vcoarse when i(VCORE)=24u
let vlow = 0.3 + 0.05 * floor((vcoarse - 0.3) / 0.05)
let vhigh = vlow + 0.05
dc VHOLD $&vlow $&vhigh 0.005
meas dc vreg when i(VCORE)=24u
alter VHOLD dc = $&vreg
op
let xout_dc = v(xout)
echo "xout_dc_hi_v = $&xout_dc"

* impedance matrix of the pins to ground at 10 kHz and at fs, 1/(2 pi sqrt(L1 C1))
* ngspice's ac gives a single point for lin 2, so it runs three and the last is at fs.
alter @IX[acmag] = 1
ac lin 3 1e4 10.000848meg
set xrun = $curplot
alter @IX[acmag] = 0
alter @IY[acmag] = 1
ac lin 3 1e4 10.000848meg
let z11_re = real({$xrun}.v(xin))
let z11_im = imag({$xrun}.v(xin))
let z21_re = real({$xrun}.v(xout))
let z21_im = imag({$xrun}.v(xout))
let z12_re = real(v(xin))
let z12_im = imag(v(xin))
let z22_re = real(v(xout))
let z22_im = imag(v(xout))
wrdata noise_impedance.dat z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im

* noise at XOUT with every device's share
noise v(xout) IY lin 2 1e4 10.000848meg 1
setplot previous
wrdata noise_density.dat all
.endc
.end
