# Design failures

Each entry gives what failed, its cause and the fix. Runs are schematic unless they say otherwise.

## Power-down current of 1957 nA at ff_hot

The first pdown run drew 1957 nA against the specification's 200 nA. Three causes were found by
splitting the supply by block. The logic header's leakage held VDDQ near 1.0 V, where the two VDDQ
sense inverters in xo_bias drew crossbar current. The servo's reference divider, switched at its
foot, fed its top through the sense resistors into the clamped XOUT (1.45 uA). And every PMOS of
L = 0.15 um that is off across the supply leaks about 56 nA/um at ff, 85 C, against 3 pA/um at
L = 0.35 um. The fix clamps VDDQ to VSS in power-down, moves the divider's switch to its top, and
gives every PMOS switch and buffer in xo_bias, xo_core and xo_servo L = 0.35 um. The blocks then
draw about 11 nA together.

## Servo loop gain read from a voltage injection alone

A voltage probe at VGB gave a crossover of 4.9 MHz, near the carrier. The servo's output impedance
(its 2 Mohm PI resistor) is not small against the 1 Mohm gate resistor it drives, so a series
injection alone misreads the loop. dcloop uses Middlebrook's voltage and current injections
together, which give 36 to 49 kHz and about 80 degrees at tt.

## Drive steps that missed the regulated point

The first steady drive steps (0.40 to 0.53 mA of motional current, high range) left the detector
below its setpoint, so no step crossed R1. A step of 0.8 mA over-drove the loop: the core's current
was cut, the NMOS gates could not be biased below VSS, and XOUT's trough reached 0 V. The steps now
bracket the crossing closely, so every step stays within the loop's range.

## Wake run that started the oscillation

With the motional arm in place, the EN step started the crystal, the squarer and the kit-cell
qualifier began to switch, and 300 us of wake had not finished after 13 minutes. The motional arm
carries no DC, so wake now keeps only the crystal's static part and measures the bias settling.

## XOUT railed for 25 us after EN

The servo's PI capacitor started from VSS and its 200 nA output slewed 12.5 pF slowly, so the core's
full current held XOUT at VDD for about 25 us and wake read 164 us. The servo now precharges VGB
and its PI capacitor to a diode replica of one core unit at full current while RSTN is still low
after EN, and RSTN's delay grew from 1 us to 3 us to cover it. A slower tail then followed XIN,
whose 2 Mohm bias from XOUT settled with a 40 us time constant and moved the gate through Cg. At
1 Mohm wake reads 30 us (high range) and 53 us (low range) at tt.

## Servo DC gain of 9

Under drive at ss_cold, XOUT's mean fell 120 mV below its reference. With the proportional gain
set by the zero resistor, the servo's DC gain is the proportional gain times the ratio of the OTA's
output resistance to that 2 Mohm, which was about 9. The OTA's pair and mirror went from L = 2 and
4 um to 8 um at half the tail current, with the sense ratio raised from 0.2 to 0.4 to keep the
proportional gain. The DC gain is now 55 to 59 at the three corners, and the loop keeps 78 to 106
degrees of margin.

## d_cosim at the EN edge

A run with the qualifier in d_cosim stopped at EN falling with a time-reversal error from Icarus,
because ngspice rejected a time step after it had passed events to the logic. The enfall run needs
no qualifier, so it holds RELEASE high from the bench. d_cosim also cannot run a second transient
after a reset, so each d_cosim run is a deck of its own.

## Loop blocks

The follower's gate level fell by 30 to 90 mV with swing, because its bias diodes rectified the
carrier current through the gate resistor; a 2 pF MIM now holds it. The OTA's input pair had 1 mV of
headroom at tt until the replica's lower diode was made narrower, which raised the detector levels
by 80 mV. The AMPOK buffer drew 102 nA in power-down at ff_hot from a minimum-length PMOS; its
buffers moved to L = 0.5 um and its lvt stage got a header.

## Squarer duty offset

The first squarer read 49.1% at tt and 48.9% at ff_hot, because its second stage tripped 0.12 V
above the first inverter. A narrower second-stage PMOS brought the nominal duty within 0.4% of 50%.

## Boot seed a thousand times too small

The first boot deck put 50 mV on C1, taking the motional arm's admittance as w C1 in mS where it is
1.13 uS. The arm rang at 57 nA instead of 57 uA, so the oscillation grew from noise and CLK was not
released within 600 us. The seed is now 50 V, which rings at 57 uA through sqrt(L1/C1) = 884 kohm.
The steady and enfall benches compute their seeds from the drive current and were right.

## Drive steps that stepped over the crossing

Short coarse steps end before the loop settles, so they placed R1's crossing 6 to 10% high and the
first fine steps missed it at every corner. A retry that moved the window by its own width then
jumped over the steep crossing at ss_cold. The fine window now sits below the coarse estimate, and a
retry ends the new window on the nearest step already run.

## steady past its time limit

With three corners and other runs sharing the machine, steady passed its 30 minutes. The two ranges
now run side by side inside the bench, the drive steps settle for 500 (high) and 250 (low) cycles,
where the loop settles in about 300, and the bench is allowed 60 minutes.

## RELEASE set by a slow CKRAW edge at enable

The wake run with the kit-cell qualifier raised RELEASE, CLK and READY about 14 us after EN with the
crystal at rest. At rest the squarer's input sits at its own trip point and drifts through it in
microseconds, so CKRAW rose in about 20 ns. The synchroniser released the counter's reset on that
edge, and the count_done flop, clocked by the same slow edge, came out of reset set. The counter's
AMPOK clear could not help, because no count had been made. The squarer's second stage is now a
Schmitt trigger with 0.1 to 0.2 V of hysteresis at its input, which turns the drift into whole
edges, and wake reads CLK and READY below 0.1 mV at tt.

## Core headroom lost on the top drive steps

Steady read the core's VDS - VDSAT at 0.05 to 0.12 V on its highest drive steps, against the
project's 0.15 V, and at ss_cold the seeded high range lost 5% of its swing over the hold. An
abrupt drive step over-drove the loop, VCTL went to its lower rail and the PMOS sources stopped, so
nothing held XOUT up and its mean recovered only at the servo's slow integral rate. Three changes
fixed it. A 0.33 uA floor in xo_core keeps the sources at 5 uA of core current in the high range,
each drive step ramps over its first 40%, and the PI capacitor went from 12.5 to 6 pF, which moves
the zero from 6 to 13 kHz and lets the 120 nA amplifier slew it faster. The steady runs at tt and
ff_hot then read 0.20 to 0.30 V of margin and hold within 0.2%.

## Drive windows that missed R1 at ss_cold

At ss_cold the low range's negative resistance fell from 260 to 85 ohm over a 14% rise in drive,
and the crossing lay just above the top fine step. The retry moved the window up, where the same
0.424 mA step, now the first of its run and ramped from rest, read below R1, and the next retry
moved back to the first window. All three runs missed and steady stopped. A retry window now
spans the nearest steps on either side of R1 over every run so far, a drive read on both sides
gives a narrow window around it, and the low range's steps settle for 350 cycles instead of 250.
Coarse steps that all lie on one side of R1 are extrapolated instead of failing. The steady run at
ss_cold then met every row on its first retry.

## Planted slip that stayed under its limit

The planted fault that draws the ENH buffer's PMOS at 0.15 um was meant to fail ipd. In the whole
signoff run its 4 um device added about 146 nA at ff_hot, so pdown read 157 nA against the 200 nA
limit and the fault was not caught. It stays in as a listed miss in signoff/pending. A second
planted slip draws the 8 um VDDQ header at 0.15 um, which reads 300 nA in pdown at ff_hot.

## VCTL at its floor and AMPOK high after EN

For about 12 us after EN the detector's levels stayed below the OTA's input range, because xo_peak's
VB charged its 2 pF from a 0.25 uA branch. The OTA's mirror then carried no current, RL pulled VCTL
to 0.07 V, the core sat at its current floor and AMPOK was high from 2.5 to 13.5 us (wake at tt,
high range). The OTA now holds VCTL at VDD and AMPOK low until RSTN rises, xo_peak pulls VB up
while the start-up precharge lasts, and the core's gate and XIN are precharged at once. Wake at tt
then reads VCTL no lower than 1.717 V and AMPOK under 1.2 mV from EN to 20 us.

## Detector bias pulled past its level

The first start-up pull on VB was 2.5 uA through 280 kohm. It carried VB to 1.31 V, 0.23 V above its
level, and XOUT's first excursion after EN charged VPK through the coupling capacitor. When the
pull ended VPK stood above VREF, the OTA pulled VCTL down to 0.89 V and AMPOK rose from 7 to 14 us
(wake at tt). The pull now runs through 1 Mohm, so it falls to about 0.6 uA near VB's level, and a
transmission gate holds VPK at VREP during the precharge.

## Hold drift after the loop gain came down

With the OTA's gain halved, the amplitude loop of the high range settles with a time constant of
about 50 us, 500 cycles. The seeded run, cut to 250 settling cycles before its 500-cycle hold, read
a drift of 0.75% at tt against the project's 1%. The regulated point is now interpolated in ln Rneg,
since Rneg falls as a power of the swing, and the seeded run settles for 450 cycles.

## Kit-cell qualifier corrupted by 2 ns steps

A whole-circuit run at tt with the kit-cell qualifier on VDDQ, core and detector extracted, released
CLK 0.5 us after RSTN. The
qualifier with an ideal clock counted correctly, but clocked by the squarer it lost its state:
ngspice stepped across each CKRAW edge in one 2 ns step, and the flops' internal nodes came out of
that step in the wrong state. Steps of 0.1 ns gave a correct count, at 5 minutes for 6 us. The
benches that clock the qualifier keep it as RTL through d_cosim. Wake, with steps of up to 50 ns,
read CLK and READY at 2 V at ff with res and cap high (crossings, core and detector extracted) for
the same reason, and reads them under
1 mV with the RTL. At the crossing of ss, -40 C and 1.98 V, qual_power's power-up run read RDYQ
high once RSTN had risen, and a run with 0.1 ns steps read it low. That run now ends while RSTN is
still low, the case its row names. The kit-cell qualifier is simulated in pdown and qual_power.

## Setpoint drive that ran away after its last point

The first setpoint bench read swings of 35 Vpp on its last step. A B source's pwl() goes on with
the slope of its last segment after its last point, so the amplitude kept rising. The drive now
ends with a flat segment to the end of the run.

## Boot still settling at the end of its run

With the loop gain at 11 to 20, the last 10% of the swing approaches the setpoint with a time
constant of about 50 us. Boot from a 250 V seed (tt, core and detector extracted) ended at 250 us
with the envelope still rising 1.3% over its last 500 cycles, and its post script failed as DR-6 asks. The seed is now 350 V
(0.40 mA, 60% of the regulated current) and the run 300 us, and boot at tt reads 0.30%.

## Trip-point offset over its row at ss_cold

The first inverter and its replica at W/L 1/2 and 3/2 with L = 2 um differed in trip point by
3.4 mV sigma at ss_cold, and squarer_bias read -10.07 mV at three sigma against its 10 mV. Both
are now drawn at L = 3 um with the same W/L, 2.25 times the area, and duty at ss_cold reads
6.7 mV at three sigma.

## Loop gain under its row at ss_cold

With 59 kohm of degeneration a side, the OTA's gain fell to 6.3 and steady at ss_cold (core and
detector extracted) read a loop gain of 8.8 in the high range against the project's 10. The
degeneration is now 40 kohm a side, and steady reads 10.7 to 20.4 over the corners.

## Fine drive window below R1 at ss_cold

The OTA's lower gain moved the loop's settling, so the coarse steps no longer placed the crossing
6 to 10% high. At ss_cold (core and detector extracted) the low range's fine steps all read above
R1 (177, 132 and 89 ohm against 80) and steady needed a retry. The fine window now spans 0.90 to
1.02 of the coarse crossing, and steady brackets R1 on its first window at every corner.

## Servo crossover at ss, 85 C, 1.62 V

The crossings read the servo's crossover at 30 kHz at ss, 85 C, 1.62 V (core and detector
extracted), under the 35 kHz of servo_crossover. The servo's 120 nA tail set its Gm. The tail is
now 160 nA, and the crossover there is 42.8 kHz with a phase margin of 76.5 deg. The least margin
over the crossings is 63.1 deg, at ss, -40 C, 1.98 V.

## Detector coupling corner at ff with res and cap high

The crossings read the detector's coupling corner at 0.478 MHz at ff with res and cap high (detector
extracted), under the project's 0.5 MHz. Each leg of the 4-leg resistor to GATE went from 141 to
130 um, which centres the corner between its limits: 0.52 MHz there and 0.97 MHz at ss with res
and cap low.

## No release in the pulse run at ss_cold

The first enpulse at ss_cold (core and detector extracted) seeded the crystal at 0.57 mA and ran
125 us. The swing before the pulse was only 0.61 Vpp, AMPOK rose late after EN returned, and CLK
was not released within the run, so its rows had no value. The seed is now 0.79 mA and the run
135 us, and CLK comes 1120 cycles after EN returns at ss_cold.


## Model regulated at 1.7 times the transistors' core current

The first cut of the start-up model took the pins' conductance at full gain as a fixed load. At
tt that is 44 uS on XOUT in the high range, of which 15.7 uS is the core's own output conductance
at 100 uA, and it cost the model about 40 ohm of negative resistance. The model then regulated
only with 34 uA in the core, where the transistors use about 20 uA, and its swing sat 6.9% under
theirs. The core's output conductance now scales with its current in the model, and the pins keep
only the rest. In the CI run of the models configuration the swing error at tt is 5.2% (high)
and 4.8% (low).

## Loop linearised without the circuit's losses

The first linearisation of the amplitude loop took the envelope as tau s u = m - u, which holds
only when the core's gross negative resistance equals R1. With the losses of the pins the gross
figure at the regulated point is 53 ohm at tt (high range, model bench) against R1 of 40 ohm,
which moves the envelope pole and the crossover by that ratio. The envelope now takes its slopes
against the current and the swing from the model's own pin network at the regulated point.

## Boot seeded above the row's tenth of the swing

The boot row asks for a start from EN with the crystal seeded at no more than 10% of the regulated
swing. The boot bench had been seeded at 350 V on C1, 0.40 mA of motional current and 60% of the
regulated swing, to shorten the run. The seed is now 55 V (62 uA, under 10%), the run 420 us with
steps of up to T/25, and boot at tt releases CLK 278 us after EN at 0.860 Vpp and settles at
0.890 Vpp with 0.44% of drift over its last 500 cycles (signoff sim of boot at tt).

## Deck settings rewritten under a running ngspice

run_deck wrote the run folder's .spiceinit before every deck. Where two threads of a bench shared
one folder, one ngspice started while the other thread was rewriting it, ran without signoff's
settings and wrote a data file with no header (push at ff_hot, while it ran its supplies side by
side). The file is now replaced whole, and only when it differs, and the command benches run
their decks one after the other.

## First trap values missed the overtone rows

The first overtone capacitors and traps (28 pF on XOUT with 8.2 uH in the high range and 27 uH in
the low range) read 347.6 ohm against 480 at the overtone (high range) and -26.2 ohm (low range,
the overtone collapsed) at ff_hot with the inductor at -10% (trap bench, core and detector
extracted). The kit's low MIM corner and the short inductor together took XOUT's leftover
capacitance at the overtone past the edge where the negative resistance collapses. A scan of
inductor against XOUT capacitance (8.2 uH with 28 pF, 10 uH with 22 pF, 11 uH with 20.75 pF,
12 uH with 19.5 pF) then held the low range but left the high range 2 to 3% short: 469 ohm at
ss_cold against 480, and -171 ohm at ff_hot against -166.7. The ratio of the overtone's worst
figure to the fifth's stayed near 2.74, while the rows need 2.88. This was the first attempt on
the high range's trap rows.

## A loss flat in frequency for the fifth overtone

The second attempt used the fact that the overtone's negative resistance is about 2.8 times the
fifth's. In the high range's overtone mode XIN keeps one of its two 7 pF plates, which raises the
core's negative resistance, and that plate returns to VSS through a resistor, which adds a real
part across the pins that is nearly the same at both overtones. With a poly resistor of about
375 ohm both rows held by only 2.7% (506.8 ohm at ss_cold, -162.3 ohm at ff_hot), because poly is
highest at ss_cold and lowest at ff_hot, the wrong way for both rows. An NMOS in triode moves the
other way (318 ohm at ss_cold, 436 ohm at ff_hot) and gives 537.1 and -144.3 ohm (trap bench).

## Bench loop variables named like kit options

The trap bench's first control loop used the variables scale and q. The kit sets the option
scale, so scale echoed as 1E-06, and with q the Q 30 cases read like the untrapped circuit. The
loop variables are now tolerance and quality. ngspice's .if in a deck that loads the kit also
stopped with undefined kit parameters, so both traps sit in the deck, each fitted through 1 mohm
or left off through 1 Tohm by alterparam.

## Servo with the trap: lead, tail and precharge

A first lead path for the overtone mode, a resistively loaded pair coupled into VGB through a
capacitor, gave only about twice the lead, because VGB is a high-impedance node and a low-impedance
source behind a capacitor pushes little current into it. The lead is now 100 kohm and 4 pF
straight from XOUT. With a quarter of the tail the low range woke in 88 us at tt: the servo's low
frequency gain with the trap is only about 0.2 V/V, and VGB's precharge to one core unit at 6 uA
sat 24 uA off balance in the low range. Half the tail and a replica at 5.3 uA in the overtone
mode fixed both (wake, 28 to 37 us). The XOUT precharge's header first used L = 0.15 um and
leaked 1.7 uA at ff_hot in power-down (pdown read 1745 nA); it is now L = 0.35 um. The lead
capacitor first put 0.6 of XOUT's carrier on VGB, which a switched 0.7 pF on VGB cuts to 0.15 to
0.23.

## Low range's DC block

The trap values first gave the low range a 1.5 nF DC block, so the trap keeps three quarters of
its inductance at the fundamental. The overtone servo was compensated for 1 nF, and its crossover
falls about in proportion to the block. With 1 nF the low range's rows still hold at the three
corners (trap bench: 973 ohm at ss_cold against 960, -324.6 ohm at ff_hot against -333.3), so both
ranges use 1 nF.

## Overtone model runs and drive windows

The overtone model's first run length of 6 tau3 missed the high range's release at 6.6 tau3 at tt
and forced a rerun of 12 tau3; the first length is now 10.5 tau3. Its release frequency was first
taken from two crossing times echoed to six digits, which printed exactly 10 MHz; the deck now
computes the span itself. The first overtone drive window, centred on 0.86 Vpp, missed the
crossing with R3 at 0.79 Vpp, because the trap cancels most of XOUT's capacitance and the MIM
corner moves the pins' transfer by a factor of two; an AC run now centres the first window. The
start delay first waited for the core's gate alone, which is precharged and settles at RSTN's
rise, and missed up to 38 us of XOUT's settling; it now waits for both.

## Qualifier current counted through to release

The first run for the qualifier's VDDQ current counted the kit-cell qualifier through 1024 cycles
of a 200 MHz CKRAW to reach its released state. It took 548 s at ss_cold, because the kit cells
need sub-ns steps at every clock edge. steady now runs the count itself for 22 cycles at each
range's frequency, which takes about a minute. The count is the qualifier's busiest state, so its
current (2.0 uA at 10 MHz at ss_cold) bounds the current after release, which the long run read
as 0.46 uA.

## Decks with the qualifier's bridges ran at trtol 1

ngspice lowers trtol from 7 to 1 for the whole circuit whenever it holds an XSPICE device, and
the d_cosim qualifier with its bridges is one. boot, enpulse and wake therefore ran with about
three times the time points of the decks without it, and boot took 18 CPU-minutes at tt. `set
xtrtol=7` keeps the default. boot now takes steps of at most T/50 and stops once its envelope has
held over 500 cycles after release. The growing envelope read within 1% of the trtol 1 run at
the same times, and at 390 us the swing reads 0.8855 Vpp against 0.8869 Vpp at trtol 1 (boot at
tt, core and detector extracted).
enpulse at ss_cold took 115 s instead of 342 s, and its cycle counts moved from 1118 to 1126.

## Overtone mode's AMPOK at ss_cold

In the overtone mode the core's negative resistance at full gain is only 4.5 to 5 times R3,
since the fifth overtone's row caps it. At ss_cold the core's own Bessel compression then holds
the swing below the detector's setpoint at nearly full current, VCTL stays above AMPOK's trip
level of VDD - 0.38 V, and the qualifier never counts. The model prints no release within 12 tau3
(trap_startup_hi) with the first trap values (VCTL near 1.37 V, steady_ovt_hi at 0.68 Vpp), and
again with the present trap and XIN's lossy plate (VCTL 1.539 V at the end of the model's run,
model_overtone at ss_cold). These are the first two attempts on the row.

The third attempt gives xo_ota an amplitude comparator for the overtone mode: an lvt pair on VPK
and VREF with a 0.5 uA sink and 670 kohm between its sources, switched in by OVTH, so AMPOK rises
once VPK is within 170 to 200 mV of VREF (0.40 to 0.43 Vpp at XOUT) whether or not VCTL has left
its rail. The model reads that trip from the OTA run and takes AMPOK from the detector's
difference in the overtone mode. trap_startup_hi then reads 7.63 tau3 at ss_cold and
trap_startup_lo 7.47 tau3, both released on the overtone (model_overtone at ss_cold). Its first
resistor of 720 kohm put the trip at -219 mV, beyond the design's 180 mV, because the VREF side's
source sits higher and its body effect adds to the offset.

## Overtone mode's swing at ss_cold

With AMPOK mended, the overtone seeded bench still finds no regulated point at ss_cold in the high
range. Its drive steps give a net negative resistance of 76.6, 69.8 and 56.8 ohm at 0.613, 0.649
and 0.681 Vpp against R3 = 120 ohm (steady_ovt_hi at ss_cold), so the swing would settle near 0.5
Vpp, under the row's 0.6 Vpp, and the model's swing ends at 0.52 Vpp. At full current the core's
large-signal transconductance falls to R3 at that swing, and the fifth overtone's row caps its
small-signal level. The row stays open in signoff/pending.

## Seeded runs that started off their regulated point

steady's seeded runs took the loop's nets from each drive step's mean over its last ten cycles and
started the pins at their means, with C1 charged to the crest of the motional current. The pins
then carried their swing as a DC step into every coupling capacitor, which XIN loses only through
1 Mohm into 25 pF, and VSEED's 10 ns release rang the arm at sinc(w r / 2) of the seed's current,
98.4% at 10 MHz. The high range at tt started 3.5% under its regulated swing, the loop answered
with up to 69.4 uA of supply current, and after 450 settling cycles the hold still read 0.69% and
idd_hi 68.97 uA (steady at tt, schematic with xo_core and xo_peak extracted). Each drive step now
ends on a zero of the motional current, the seed takes every coupling node at that instant with C1
at its crest, and VSEED falls in 1 ns. The crystal's other arms and an overtone crystal's trap,
whose DC block the operating point would charge to XOUT's crest, start where they stand at the
pins' crest. The high range now starts within 0.2% of its swing, and after 100 settling cycles the
hold reads 0.17% and idd_hi 65.24 uA, of which 62.83 uA is analog, beside the drive steps' 63.53 uA
at the regulated point (steady at tt). Without the trap's seed the overtone high range started at
1.18 Vpp and drifted 8.3% over its hold. With it, the overtone seeded runs read 0.57% (high) and
0.26% (low) of drift at tt, against 0.14% and 0.12% after 450 settling cycles before (clean-clone
runs on commits edebf2a and 3f5688d). Their envelope settles with 2 L / R3 over one plus a loop
gain of about 4, near 420 us, and XOUT's and XIN's means still rise from the drive steps' levels
through the hold, while the core's VDS - VDSAT at XOUT's trough is only 0.12 to 0.18 V.

## steady over the time of one run

steady ran 18 to 20 minutes a corner in CI, over the 15 minutes of one run (R6-5). Its drive steps
lasted 500 (high) and 350 (low) cycles with ramps over 40% of each, and its seeded runs 950 cycles
at T/100. The first drive step now ramps over 150 or 100 cycles and settles for 200 or 150 more,
the later steps ramp over 20 cycles and last 200 or 150, and the seeded run settles for 100 cycles
before its 500-cycle hold at T/50. CLK's edges fall between steps of T/50, where they read the
frequency to about 20 ppm over 500 cycles, so the seeded frequency is now timed on XIN's phase, as
push does, and CLK must give one pulse a cycle. The whole macro's transient runs take KLU and
ngspice's device bypass, which cut a drive run's time by a third, while the swings and levels of a
10 us drive run agreed within 0.01% with the default solver's. Over a whole steady run at tt the two
solvers gave the same figures within 0.17% of swing, 0.4 of loop gain and 6.6 ppm of CLK pull.
steady took 7.4 minutes at tt with other runs on the machine, where it had taken 25, and 5.6 to
5.8 minutes a corner in the clean clone's `.ci/run` on commit edebf2a, against 19.5 to 19.7 in the
one on commit 3f5688d.

The shorter drive steps read the core's headroom lower, since XOUT's mean has recovered less from
each step's class-C bias shift when the step ends: 0.199, 0.170 and 0.238 V (high range) at tt,
ss_cold and ff_hot against 0.233, 0.202 and 0.290 V before, still over the project's 0.15 V. The
seeded runs' CLK pull moved by +3.5, -15.8 and +5.4 ppm (high range) and -2.2, -4.4 and -18.5
ppm (low range), within their limits by more than 600 ppm (both from the two clean-clone runs).
Both the old and the new seeded runs start with XOUT's and XIN's means still settling from the
drive steps, with a time constant near 40 us, and the pull follows XOUT's level by 10 to 15 ppm
over such a run (steady at tt, a seeded run of 1000 cycles).

## Overtone drive windows that moved twice at tt

The overtone high range's first window, centred through the AC run's transfer on 0.76 Vpp
(0.544 mA at tt), found R3 at 0.43 mA only in its third window, and with its seeded run the bench
passed its 20 minutes at tt. The overtone mode's loop gain is near 4, so its negative resistance
moves only about 1.5 times across 16% of drive. The window now holds five steps from 0.84 to 1.16
of a centre taken at 0.60 Vpp, and brackets R3 in its first window at tt in both ranges.

## Device bypass in boot

ngspice's device bypass took 23% off boot's steps, but the run then failed to converge where it
resumed at 330 us, so boot and wake use KLU alone (boot at tt). enpulse, which resumes once near
its end, converged with bypass at the three corners and moved its cycle counts by at most one
cycle. boot now stops once its swing over 5 us lies within 0.8% of that 45 us earlier, checked
every 5 us, and reads 0.87% of drift over its last 500 cycles against the 1% of the design
review's DR-6. Its swing creeps with XOUT's servo: in a run to 410 us, XOUT's mean still lay 13 mV
under its level at 405 us and rose with a time constant of about 87 us.

## DC sweeps under ngspice's HSPICE mode

signoff runs ngspice with ngbehavior=hsa, under which most points of a DC sweep fall back to gmin
stepping. noise's 261-point sweep of VCTL took about 74,000 Newton iterations against 1,460
without it, and dcloop's four 261-point sweeps of VHOLD took 245 s at tt and 493 s at ss_cold.
dcloop now finds each VHOLD by secant steps on the operating point, within 0.01% of its current,
and noise brackets the regulated VCTL with a 50 mV sweep before its 5 mV sweep.

## Frequency scatter from refined steps

At T/50 with ngspice's own step control, the steps shrink at CLK's edges differently at each
supply, and unwarping over such steps left up to 10 ppm of scatter between push's runs (1.6 ppm at
T/100). push now holds every step at its largest (trtol of 1000), where the warping is removed
exactly and T/50 gave T/100's frequencies within 0.7 ppm at tt and ss_cold. steady's seeded run
keeps the step control, since it reads CLK's duty from its edges, and times its frequency on XIN's
phase over the whole hold.

## Trap bench's untrapped case at ss_cold

Every operating point of the trap bench needed gmin stepping, and at ss_cold the untrapped case
converged only by ngspice's transient fallback, to XOUT at 0.8795 V against the 0.7597 V of the
trapped cases (R6-4). The bench now starts each operating point from the control nets' levels with
EN high and the analog nets of the case before, every operating point converges by Newton at the
three corners, and each case prints the core's current and XOUT's level. The untrapped real parts
at ss_cold moved by 1 to 3 ohm.
