godpierce_xo real part across the pins with the board trap, overtone mode, full gain
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.include benches/include/overtone.inc
.option num_threads=1 keepopinfo

* supplies and pins, OVERTONE high
.param hi=1 fit_hi=1m fit_lo=1T tolerance=1 quality=40 c0=4p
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
RFITH XOUT TH {fit_hi}
XTRAPH TH 0 trap_hi scale={tolerance} q={quality}
RFITL XOUT TL {fit_lo}
XTRAPL TL 0 trap_lo scale={tolerance} q={quality}

* 1 A test current across the pins
IT XOUT XIN dc 0 ac 1

* the blocks of godpierce_xo as in its top, with the core's supply through VCORE for its current
XBIAS VDD 0 IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN xo_bias
VCORE VDD VDDC 0
XCORE VDDC 0 XIN XOUT NB VCTL VGB RNGH ENH ENL PRE xo_core
XSERVO VDD 0 XOUT XIN NB ENH ENL RSTN OVTH OVTL VGB PRE PREB xo_servo
XBANK 0 XIN XOUT RNGL OVTH OVTL xo_capbank
XPEAK VDD 0 XOUT NB ENH ENL PRE PREB VPK VREF xo_peak
XOTA VDD 0 VPK VREF NB ENH ENL RSTN OVTH VCTL AMPOK xo_ota
XSQ VDD 0 XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY xo_squarer
XQUAL VDDQ 0 CKRAW RSTN AMPOK RELEASE RDYQ xo_qualifier

* start of each operating point: the control nets at their levels with EN high, the analog nets at
* the last trapped case's operating point
* No case changes the circuit at DC, since each trap sits behind its DC block, so within a range
* Newton's method starts at the answer after the first case. The first case starts near the typical
* corner's levels. Without this start each operating point needed gmin stepping, and the untrapped
* case at ss_cold converged only by ngspice's transient fallback, to an unsettled XOUT.
.param start_xout={0.47*vdd} start_xin={0.47*vdd} start_vgb={0.38*vdd} start_vctl={0.96*vdd}
.param start_nb={0.38*vdd} start_vpk={0.34*vdd} start_vref={0.5*vdd} start_ckraw={vdd}
.nodeset v(ENH)={vdd} v(ENL)=0 v(RSTN)={vdd} v(PRE)=0 v(PREB)={vdd} v(VDDQ)={vdd}
.nodeset v(OVTH)={vdd} v(OVTL)=0 v(RNGH)={vdd*hi} v(RNGL)={vdd*(1-hi)}
.nodeset v(XOUT)={start_xout} v(XIN)={start_xin} v(VGB)={start_vgb} v(VCTL)={start_vctl}
.nodeset v(NB)={start_nb} v(VPK)={start_vpk} v(VREF)={start_vref} v(CKRAW)={start_ckraw}

.control
set wr_singlescale
set wr_vecnames

foreach range 1 0
  if $range = 1
    set key = hi
    set fs = 10e6
    alterparam c0=4p
    set fit = fit_hi
  else
    set key = lo
    set fs = 5e6
    alterparam c0=3.5p
    set fit = fit_lo
  end
  alterparam hi=$range
  alterparam fit_hi=1T
  alterparam fit_lo=1T
  alterparam $fit=1m

  * fs/4 to 2 fs in steps of fs/120, so fs/3, fs and 5 fs/3 are sweep points
  * The overtone's own band, fs plus or minus 5%, is left out of the most negative real part.
  let start = $fs / 4
  let stop = 2 * $fs
  let f1 = $fs / 3
  let f3 = $fs
  let f5 = 5 * $fs / 3
  let bandlow = 0.95 * $fs
  let bandhigh = 1.05 * $fs
  set start = $&start
  set stop = $&stop
  set f1 = $&f1
  set f3 = $&f3
  set f5 = $&f5
  set bandlow = $&bandlow
  set bandhigh = $&bandhigh

  * inductor at -10%, nominal and +10%, Q 40 and 30
  * Each case prints the core's supply current, its mirrors included, and XOUT's level at the
  * operating point of its AC run.
  set rneg3 = 1e9
  set re1 = 1e9
  set re5 = 1e9
  set reout = 1e9
  foreach tolerance 0.9 1 1.1
    if $tolerance = 0.9
      set inductor = l90
    end
    if $tolerance = 1
      set inductor = l100
    end
    if $tolerance = 1.1
      set inductor = l110
    end
    foreach quality 40 30
      alterparam tolerance=$tolerance
      alterparam quality=$quality
      reset
      ac lin 211 $start $stop
      let rz = re(v(xin) - v(xout))
      meas ac r1 find rz at=$f1
      meas ac r3 find rz at=$f3
      meas ac r5 find rz at=$f5
      meas ac below min rz from=$start to=$bandlow
      meas ac above min rz from=$bandhigh to=$stop
      let negative = -r3
      if negative < $rneg3
        set rneg3 = $&negative
      end
      if r1 < $re1
        set re1 = $&r1
      end
      if r5 < $re5
        set re5 = $&r5
      end
      if below < $reout
        set reout = $&below
      end
      if above < $reout
        set reout = $&above
      end
      echo "case $key, inductor x$tolerance, Q $quality: re1 $&r1, re3 $&r3, re5 $&r5, below and above the band $&below, $&above"
      wrdata trap_{$key}_l{$tolerance}_q{$quality}.dat rz
      setplot previous
      let core = i(VCORE)*1e6
      let level = v(xout)
      echo "core_ua_{$key}_{$inductor}_q{$quality} = $&core"
      echo "xout_v_{$key}_{$inductor}_q{$quality} = $&level"
      alterparam start_xout=$&xout
      alterparam start_xin=$&xin
      alterparam start_vgb=$&vgb
      alterparam start_vctl=$&vctl
      alterparam start_nb=$&nb
      alterparam start_vpk=$&vpk
      alterparam start_vref=$&vref
      alterparam start_ckraw=$&ckraw
    end
  end
  echo "trap_rneg3_{$key}_ohm = $rneg3"
  echo "trap_re1_{$key}_ohm = $re1"
  echo "trap_re5_{$key}_ohm = $re5"
  echo "trap_re_outside_{$key}_ohm = $reout"

  * untrapped, where the crystal would start on its fundamental
  alterparam $fit=1T
  reset
  ac lin 211 $start $stop
  let rz = re(v(xin) - v(xout))
  meas ac r1 find rz at=$f1
  meas ac r3 find rz at=$f3
  meas ac r5 find rz at=$f5
  echo "untrapped_re1_{$key}_ohm = $&r1"
  echo "untrapped_re3_{$key}_ohm = $&r3"
  echo "untrapped_re5_{$key}_ohm = $&r5"
  wrdata trap_{$key}_none.dat rz
  setplot previous
  let core = i(VCORE)*1e6
  let level = v(xout)
  echo "untrapped_core_ua_{$key} = $&core"
  echo "untrapped_xout_v_{$key} = $&level"
end
.endc
.end
