godpierce_xo OTA headroom, gain and output pole at the detector's levels
* no random sources; signoff sets the seed
.option num_threads=1 method=trap

* supply and enables
VDD VDD 0 {vdd}
VENH ENHS 0 {vdd}
RENH ENHS ENH 1k
VENL ENLS 0 0
RENL ENLS ENL 1k

* bias emulation, 10 uA into five NB units
.include benches/include/bias.inc
XNB VDD NB bench_bias

* detector as the level source: VREF at the corner, VPK of a 1.2 Vpp swing
VX XS 0 SIN(0.85 0.6 10e6)
RX XS XOUT 1k
XPEAK VDD 0 XOUT NB ENH ENL ENL ENH DPK DREF xo_peak
CDPK DPK 0 10f
CDREF DREF 0 10f

* OTA inputs from sources set to those levels
VIP IPS 0 DC 0.8 AC 0
RIP IPS IPK 10k
VIR IRS 0 DC 0.8
RIR IRS IREF 10k
XDUT VDD 0 IPK IREF NB ENH ENL ENH 0 VCTL AMPOK xo_ota

* core current-control gate and the AMPOK gate
CCTL VCTL 0 100f
CAMP AMPOK 0 10f

.save v(vdd) v(dpk) v(dref) v(xpeak.vrep) v(vctl) v(ampok) v(xdut.tail)

.control
tran 1n 12u 0 1n
meas tran lhi avg v(dpk) from=10u to=12u
meas tran lreg avg v(dref) from=10u to=12u
meas tran lrep avg v(xpeak.vrep) from=10u to=12u
let lhimv = lhi*1000
let lregmv = lreg*1000
echo "vin_regulated_mv = $&lregmv"
echo "vin_1p2vpp_mv = $&lhimv"
set vreg = "$&lreg"
set vhi = "$&lhi"
set vrep = "$&lrep"

* both inputs at the regulated VPK level
set lv = $vreg
alter VIR dc = $lv
alter VIP dc = $lv
op
let l = $lv
let vdsmv = v(xdut.tail)*1000
let vdsat = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let itua = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
let vgs = l - v(xdut.tail)
let margin = (l - vgs - vdsat - 0.1)*1000
let vdsatmv = vdsat*1000
let vgsmv = vgs*1000
let vzero = v(vctl)
echo "tail_vds_reg_mv = $&vdsmv"
echo "tail_vdsat_reg_mv = $&vdsatmv"
echo "tail_current_reg_ua = $&itua"
echo "vgs_in_reg_mv = $&vgsmv"
echo "headroom_margin_reg_mv = $&margin"
echo "vctl_balanced_reg_v = $&vzero"
let llo = l - 2m
let lhi2 = l + 2m
set vlo = "$&llo"
set vup = "$&lhi2"
dc VIP $vlo $vup 2m
let g = (v(vctl)[0] - v(vctl)[2])/4m
echo "dc_gain_reg = $&g"
alter VIP ac = 1
ac dec 40 100 100Meg
let gm = mag(v(vctl))
let g0 = gm[0]
let g3 = g0/sqrt(2)
meas ac fp when gm=g3 cross=1
let fpk = fp/1000
echo "output_pole_reg_khz = $&fpk"
alter VIP ac = 0

* both inputs at the VPK level of a 1.2 Vpp swing
set lv = $vhi
alter VIR dc = $lv
alter VIP dc = $lv
op
let l = $lv
let vdsmv = v(xdut.tail)*1000
let vdsat = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let itua = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
let vgs = l - v(xdut.tail)
let margin = (l - vgs - vdsat - 0.1)*1000
let vdsatmv = vdsat*1000
let vgsmv = vgs*1000
let vzero = v(vctl)
echo "tail_vds_hi_mv = $&vdsmv"
echo "tail_vdsat_hi_mv = $&vdsatmv"
echo "tail_current_hi_ua = $&itua"
echo "vgs_in_hi_mv = $&vgsmv"
echo "headroom_margin_hi_mv = $&margin"
echo "vctl_balanced_hi_v = $&vzero"
let llo = l - 2m
let lhi2 = l + 2m
set vlo = "$&llo"
set vup = "$&lhi2"
dc VIP $vlo $vup 2m
let g = (v(vctl)[0] - v(vctl)[2])/4m
echo "dc_gain_hi = $&g"
alter VIP ac = 1
ac dec 40 100 100Meg
let gm = mag(v(vctl))
let g0 = gm[0]
let g3 = g0/sqrt(2)
meas ac fp when gm=g3 cross=1
let fpk = fp/1000
echo "output_pole_hi_khz = $&fpk"
alter VIP ac = 0

* output swing: no swing at all, and a 1.2 Vpp swing, against the corner's VREF
alter VIR dc = $vreg
alter VIP dc = $vrep
op
let vhgap = (v(vdd) - v(vctl))*1000
let ampok_rail = v(ampok)
echo "vctl_high_below_vdd_mv = $&vhgap"
echo "ampok_at_rail_v = $&ampok_rail"
alter VIP dc = $vhi
op
let vl = v(vctl)
let ampok_wide = v(ampok)
echo "vctl_low_v = $&vl"
echo "ampok_at_1p2vpp_v = $&ampok_wide"

* AMPOK threshold: sweep VPK up through the setpoint, read VCTL where AMPOK crosses half of VDD
let lsw0 = $vreg - 0.15
let lsw1 = $vreg + 0.05
set vs0 = "$&lsw0"
set vs1 = "$&lsw1"
dc VIP $vs0 $vs1 0.5m
let vhalf = v(vdd)[0]/2
meas dc vctl_at_ampok find v(vctl) when v(ampok)=$&vhalf cross=1
meas dc vpk_at_ampok when v(ampok)=$&vhalf cross=1
let athr = (v(vdd)[0] - vctl_at_ampok)*1000
let aref = ($vreg - vpk_at_ampok)*1000
echo "ampok_threshold_below_vdd_mv = $&athr"
echo "ampok_vpk_below_vref_mv = $&aref"
.endc
.end
