godpierce_xo peak detector transfer and setpoint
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

* XOUT drive through 1 kohm; VSTEP adds an amplitude step for the release run
VX XS XM SIN(0.85 0.3 10e6)
VSTEP XM 0 SIN(0 0 10e6 14e-6)
RX XS XOUT 1k

XDUT VDD 0 XOUT NB ENH ENL ENL ENH VPK VREF xo_peak

* OTA input gates
CPK VPK 0 10f
CREF VREF 0 10f

.save v(vpk) v(vref) v(xdut.vrep) v(xdut.gate)

.control
let amp = vector(3)
let amp[0] = 0.3
let amp[1] = 0.45
let amp[2] = 0.6
let dpk = vector(3)
* scalars kept across analyses: setpoint amplitude, low-range ripple
let keep = vector(2)
let k = 0
while k < 3
  let a = amp[k]
  alter @vx[sin] = [ 0.85 $&a 10e6 0 0 0 ]
  tran 1n 12u 0 1n
  meas tran pk avg v(vpk) from=10u to=12u
  meas tran rep avg v(xdut.vrep) from=10u to=12u
  meas tran ref avg v(vref) from=10u to=12u
  let dpk[k] = pk - rep
  let drop = ref - rep
  let k = k + 1
end
let d300 = dpk[0]*1000
let d450 = dpk[1]*1000
let d600 = dpk[2]*1000
let dropmv = drop*1000
echo "vpk_minus_vrep_a300_mv = $&d300"
echo "vpk_minus_vrep_a450_mv = $&d450"
echo "vpk_minus_vrep_a600_mv = $&d600"
echo "vref_minus_vrep_mv = $&dropmv"

* swing where VPK = VREF, linear between the bracketing amplitudes
if drop < dpk[1]
  let aset = amp[0] + (drop - dpk[0])*(amp[1] - amp[0])/(dpk[1] - dpk[0])
else
  let aset = amp[1] + (drop - dpk[1])*(amp[2] - amp[1])/(dpk[2] - dpk[1])
end
let setvpp = 2*aset
let keep[0] = aset
echo "setpoint_vpp = $&setvpp"

* low range
alter @vx[sin] = [ 0.85 0.425 5e6 0 0 0 ]
tran 1n 12u 0 1n
meas tran pk avg v(vpk) from=10u to=12u
meas tran rep avg v(xdut.vrep) from=10u to=12u
meas tran lmax max v(vpk) from=10u to=12u
meas tran lmin min v(vpk) from=10u to=12u
let dlo = (pk - rep)*1000
let riplo = (lmax - lmin)*1000
let keep[1] = riplo
echo "vpk_minus_vrep_lo_a425_mv = $&dlo"
echo "ripple_lo_mv = $&riplo"

* coupling high-pass corner
alter @vx[sin] = [ 0.85 0 10e6 0 0 0 ]
alter @vx[acmag] = 1
ac dec 40 10k 100Meg
let hp = mag(v(xdut.gate))
meas ac hpmax max hp
let hp3 = hpmax/sqrt(2)
meas ac fhp when hp=hp3 cross=1
let fhpmhz = fhp/1e6
echo "highpass_corner_mhz = $&fhpmhz"
alter @vx[acmag] = 0

* release: 0.425 V down to 0.410 V at 14 us, one-period averages
alter @vx[sin] = [ 0.85 0.425 10e6 0 0 0 ]
alter @vstep[sin] = [ 0 -0.015 10e6 14e-6 0 0 ]
tran 1n 32u 0 1n
meas tran v0 avg v(vpk) from=13.0u to=14.0u
meas tran v1 avg v(vpk) from=14.5u to=14.6u
meas tran v2 avg v(vpk) from=16.5u to=16.6u
meas tran vf avg v(vpk) from=30u to=32u
let tau = 2u/ln((v1 - vf)/(v2 - vf))
let fpole = 1/(2*3.14159265*tau)/1000
let stepmv = (v0 - vf)*1000
meas tran vmax max v(vpk) from=30u to=32u
meas tran vmin min v(vpk) from=30u to=32u
let ripmv = (vmax - vmin)*1000
echo "release_step_mv = $&stepmv"
echo "detector_pole_khz = $&fpole"
echo "ripple_mv = $&ripmv"

* the larger ripple as a swing change, taken through the detector's slope at the setpoint
* and with no help from the OTA's output pole
let slope = (dpk[1] - dpk[0])/(amp[1] - amp[0])
let ripw = ripmv
if keep[1] > ripmv
  let ripw = keep[1]
end
let rippct = ripw/1000/slope/keep[0]*100
echo "ripple_as_swing_pct = $&rippct"
.endc
.end
