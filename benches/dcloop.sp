godpierce_xo XOUT servo loop gain
.include circuits/godpierce_xo.spice
.include benches/include/board.inc
.include benches/include/crystal.inc
.include benches/include/overtone.inc
.option num_threads=1

* supplies and pins
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 {vdd}
REN EN0 EN 1k
VRA RA0 0 {vdd}
RRA RA0 RANGE 1k
VOV OV0 0 {vdd*ovt}
ROV OV0 OVERTONE 1k
.param ovt=0

* crystals and trap, each on the pins through a link of 1 ohm or 1 Tohm, so one deck runs both modes
.param r1=40 l1=14.07m c1=18f c0=4p
.param fund=1 ovthi=1e12 ovtlo=1e12 traphi=1e12 traplo=1e12
RFA XIN FA {fund}
RFB XOUT FB {fund}
XX FA FB crystal r1={r1} l1={l1} c1={c1} c0={c0}
RHA XIN HA {ovthi}
RHB XOUT HB {ovthi}
XOH HA HB crystal_overtone_hi
RLA XIN LA {ovtlo}
RLB XOUT LB {ovtlo}
XOL LA LB crystal_overtone_lo
RTH XOUT TH {traphi}
XTH TH 0 trap_hi
RTL XOUT TL {traplo}
XTL TL 0 trap_lo

* leaf blocks as in godpierce_xo_analog, with the loop opened at VGB and VCTL
* The core's supply runs through VCORE so its current can be set for the regulated case.
XBIAS VDD 0 IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN xo_bias
VCORE VDD VDDC 0
XCORE VDDC 0 XIN XOUT NB VCTLC VGBC RNGH ENH ENL PRE xo_core
XSERVO VDD 0 XOUT XIN NB ENH ENL RSTN OVTH OVTL VGBS PRE PREB xo_servo
XBANK 0 XIN XOUT RNGL OVTH OVTL xo_capbank
XPEAK VDD 0 XOUT NB ENH ENL PRE PREB VPK VREF xo_peak
XOTA VDD 0 VPK VREF NB ENH ENL RSTN OVTH VCTLO AMPOK xo_ota
XSQ VDD 0 XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY xo_squarer
VREL RELEASE 0 0
VRDY RDYQ 0 0
CCLK CLK 0 50f
CRDY READY 0 50f
CCK CKRAW 0 10f

* VCTL from the OTA, or held by VHOLD at the regulated core current
RLINK VCTLO VCTLC 1
RHOLD VHOLD VCTLC 1e12
VHOLD VHOLD 0 1.2

* Middlebrook probe: series voltage and shunt current injection at VGB
VINJ VGBC VGBS dc 0 ac 0
IINJ 0 VGBC dc 0 ac 0

.control
* loop gain from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
define loopgain(vs, vc, iv) ((-vs/vc)*(iv/(1-iv)) - 1)/((-vs/vc) + (iv/(1-iv)) + 2)

set worst = 1000
set slowest = 1e9
set worst_ovt = 1000
set slowest_ovt = 1e9
foreach k 1 2 3 4 5 6 7 8
  if $k = 1
    set case = hi_rest
  end
  if $k = 2
    set case = hi_hold
  end
  if $k = 4
    set case = lo_hold
  end
  if $k = 3
    set case = lo_rest
    alterparam r1=80
    alterparam l1=84.4m
    alterparam c1=12f
    alterparam c0=3.5p
    reset
    alter VRA dc = 0
  end
  if $k = 5
    * overtone mode with its crystal and the trap, and reset brings RANGE back high
    set case = ovt_hi_rest
    alterparam ovt=1
    alterparam fund=1e12
    alterparam ovthi=1
    alterparam traphi=1
    reset
  end
  if $k = 6
    set case = ovt_hi_hold
  end
  if $k = 7
    set case = ovt_lo_rest
    alterparam ovthi=1e12
    alterparam ovtlo=1
    alterparam traphi=1e12
    alterparam traplo=1
    reset
    alter VRA dc = 0
  end
  if $k = 8
    set case = ovt_lo_hold
  end
  alter RLINK resistance = 1
  alter RHOLD resistance = 1e12
  set target = 0
  if $k = 2
    * regulated core current from the architecture's budget: 20 uA, 24 uA with its mirrors
    set target = 24u
  end
  if $k = 4
    * regulated core current from the architecture's budget: 15 uA, 19 uA with its mirrors
    set target = 19u
  end
  * The overtone mode regulates at about three times the fundamental's core current, since R3 is
  * three times the fundamental crystal's R1 and the core's negative resistance at fs is nearly the
  * same in both modes.
  if $k = 6
    * 60 uA, 72 uA with its mirrors
    set target = 72u
  end
  if $k = 8
    * 45 uA, 57 uA with its mirrors
    set target = 57u
  end

  if $target = 0
    op
  else
    * VHOLD for the regulated core current, by secant steps on the operating point
    * The core current rises smoothly and monotonically with VHOLD, so the steps converge in a few
    * operating points. They stop within 0.01% of the target current.
    alter RLINK resistance = 1e12
    alter RHOLD resistance = 1
    set vlast = 0.6
    alter VHOLD dc = $vlast
    op
    let miss = i(VCORE) - $target
    set flast = $&miss
    set vnow = 0.9
    set found = 0
    repeat 30
      alter VHOLD dc = $vnow
      op
      let miss = i(VCORE) - $target
      if abs(miss) < 1e-4 * $target
        set found = 1
        break
      end
      if miss = $flast
        break
      end
      let vnext = $vnow - miss * ($vnow - $vlast) / (miss - $flast)
      if vnext < 0.3
        let vnext = 0.3
      end
      if vnext > 1.6
        let vnext = 1.6
      end
      set vlast = $vnow
      set flast = $&miss
      set vnow = $&vnext
    end
    if $found = 0
      echo "Error: no VHOLD in 0.3 to 1.6 V gives a core current of $target A"
      quit 1
    end
    let icore = i(VCORE)*1e6
    echo "vhold_$case = $vnow"
    echo "icore_{$case}_ua = $&icore"
  end
  let xout_dc = v(xout)
  echo "xout_dc_$case = $&xout_dc"
  alter @VINJ[acmag] = 1
  alter @IINJ[acmag] = 0
  ac dec 40 100 10e6
  set vrun = $curplot
  alter @VINJ[acmag] = 0
  alter @IINJ[acmag] = 1
  ac dec 40 100 10e6
  set irun = $curplot
  let t = loopgain({$vrun}.v(vgbs), {$vrun}.v(vgbc), {$irun}.i(vinj))
  let tm = db(t)
  let tp = 180/pi*cph(t)
  meas ac fc when tm=0
  meas ac pc find tp when tm=0
  let pm = pc + 180
  let fck = fc/1e3
  echo "fc_$case = $&fck"
  echo "pm_$case = $&pm"
  if $k < 5
    if pm < $worst
      set worst = $&pm
    end
    if fck < $slowest
      set slowest = $&fck
    end
  else
    if pm < $worst_ovt
      set worst_ovt = $&pm
    end
    if fck < $slowest_ovt
      set slowest_ovt = $&fck
    end
  end
  alter @VINJ[acmag] = 0
  alter @IINJ[acmag] = 0
end
echo "pm_deg = $worst"
echo "fc_min_khz = $slowest"
echo "pm_ovt_deg = $worst_ovt"
echo "fc_ovt_min_khz = $slowest_ovt"
.endc
.end
