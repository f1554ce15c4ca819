godpierce_xo core transconductance at full gain, 10 MHz
.option num_threads=1

* supply and control pins, full gain in the high range
VDD VDD 0 {vdd}
VCT VCTS 0 {vdd}
RCT VCTS VCTL 1k
VRG RGS 0 {vdd}
RRG RGS RNGH 1k
VENH ENHS 0 {vdd}
RENH ENHS ENH 1k
VENL ENLS 0 0
RENL ENLS ENL 1k
VPRE PRES 0 0
RPRE PRES PRE 1k

* bias emulation, 10 uA into five NB units
.include benches/include/bias.inc
XNB VDD NB bench_bias

* XOUT held at 0.47 VDD, so the current in VX is XOUT's short-circuit current
VX XOUT 0 {0.47*vdd}
VGB VGB 0 0.6

* small-signal drive at XIN from 50 ohm, at XOUT's level so that Rx carries no current
VS XS 0 DC {0.47*vdd} AC 1
RS XS XIN 50

XDUT VDD 0 XIN XOUT NB VCTL VGB RNGH ENH ENL PRE xo_core

.control
* gate bias at which the NMOS units take exactly the PMOS sources' current
dc VGB 0.2 1.2 1m
meas dc vbalance when i(VX)=0 cross=1
set vgb = "$&vbalance"
alter VGB dc = $vgb
op
let vtop = v(vdd)
set top = "$&vtop"
let idc = i(VX)*1e6
echo "balance_vgb_v = $vgb"
echo "balance_residual_ua = $&idc"

ac lin 1 10e6 10e6
let gm = real(-i(VX)/v(xin))*1000
echo "gm_hi_ms = $&gm"

* VCTL below VDD at which the core draws 98% of its full current
dc VCT 0.6 $top 2m
let idd = -i(VDD)
let i98 = 0.98*idd[length(idd)-1]
meas dc v98 when idd=i98 cross=1
let below = $top - v98
echo "vctl_full_below_vdd_v = $&below"
.endc
.end
