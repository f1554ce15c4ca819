Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation. The table
keeps each finding, its fix and the run that covers it. Findings DR-1 to DR-11 come from the first
review of the plan. R2-1 to R2-6 come from a second reading of the plan against the specification,
and were checked here on the circuits as built. R3-1 to R3-6 come from a review of the first circuit,
and each is covered by a run that CI makes at every corner. R4-1 to R4-5 come from a review of
the landed macro, and R5-1 to R5-4 from a review of the plan's third-overtone mode with AC runs of
the landed core. R6-4 and R6-5 come from a review of the overtone mode as built. Its R6-1 to R6-3,
the gm window of the overtone mode, its regulation at ss_cold and its loop gain, belong to the
overtone mode's second design, and their rows stand open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A bias resistor from XOUT to the gate ties their DC levels. The gate's DC falls by
       n UT ln I0(x) under a large swing, so XOUT's trough goes below VSS and the core enters triode.
     - high
     - XIN is coupled into the gates through Cg, the gates are biased through Rg from VGB, and
       xo_servo holds XOUT's mean at 0.47 VDD with a PI amplifier.
     - steady prints XOUT's lowest level and the core's VDS - VDSAT at every drive step (project
       rows core_headroom_hi and core_headroom_lo, at least 0.15 V); dcloop
   * - DR-2
     - A PMOS-input OTA has no input range at ss, -40 C, 1.62 V, where the pfet's threshold is
       near 1.18 V. The loop would stay at full current.
     - high
     - The input pair type and the detector levels are chosen together against the headroom rule.
     - ota_headroom at every corner, printing the tail's VDS and current, the gain and the output
       pole (project rows ota_headroom_regulated and ota_headroom_top)
   * - DR-3
     - A subthreshold follower gives VPK - VREP = n UT ln I0(x), not the amplitude, so a drop sized
       for the amplitude regulates above 1.2 Vpp.
     - high
     - Follower and replica in an isolated p-well with bulk tied to source; the drop is sized from
       the detector's own transfer.
     - peak_transfer at 0.3, 0.45 and 0.6 V amplitude (project row detector_setpoint); swing rows
   * - DR-4
     - Trapezoidal integration shifts an oscillator's frequency by -(w h)^2/12, and Gear damps more
       than the crystal loses.
     - high
     - Every deck with a crystal uses trapezoidal integration. The seeded runs take steps of T/50,
       time XIN's phase over the hold, and take the trapezoidal warping out of the measured
       frequency over the run's own steps. push holds equal steps of T/50.
     - tests/test_tank.py reads a lossless tank at T/100 at -329 ppm raw and at T/50 at about
       -1313 ppm raw, each within 5 ppm once unwarped
   * - DR-5
     - CLK released 1024 cycles after the first squarer edge comes at tens of millivolts, where
       offsets set the duty.
     - high
     - AMPOK from xo_ota; the qualifier counts only while synchronised AMPOK is high.
     - qual (the qualifier's bench against its reference model, and the planted AMPOK synchroniser
       bypass); boot prints the swing at the first CLK edge (project row release_swing); the model
       counts from AMPOK
   * - DR-6
     - A boot run that ends at release reads a swing that is still growing.
     - medium
     - boot runs 420 us from a seed under 10% of the regulated swing, and fails unless the
       envelope moves less than 1% over its last 500 cycles.
     - boot at tt
   * - DR-7
     - Poles at three times the amplitude loop's crossover leave 55 to 59 degrees.
     - medium
     - OTA pole at six times and detector pole at ten times the highest crossover.
     - project rows ota_pole and detector_pole at every corner; the model bench's loop_hi and
       loop_lo, linearised at the regulated point with the measured poles, at every corner
   * - DR-8
     - CI time: five settled amplitudes per range and two seeded runs exceed 30 minutes.
     - medium
     - steady uses three amplitudes around the drive that the corners have shown at the
       setpoint, each started from the last one's state, and moves its window if it misses R1.
     - CI prints its wall time and CPU time; the datasheet records the timings of steady, boot
       and model; the model's fault is aimed at startup_hi, which runs at ss_cold alone
   * - DR-9
     - An IREF shunt in power-down lets the bench's live reference flow to VSS.
     - medium
     - A series transmission gate opens IREF in power-down and the mirror gates are pulled off.
     - pdown at ff_hot with the reference live
   * - DR-10
     - EN falling while oscillating rings the crystal's current into weak clamps.
     - medium
     - Pin clamps of W = 10 um in xo_core hold both pins within 60 mV of VSS when EN falls
       (make enfall, extracted core).
     - make enfall at ss_cold and ff_hot, recorded in the datasheet
   * - DR-11
     - A squarer biased through a resistor from its own output settles its input at the output's
       average, not at the trip point, and skews the duty.
     - high
     - The first inverter is biased from a matched shorted-inverter replica.
     - duty prints the first inverter's trip point against the replica's in each mismatch sample
       (project row squarer_bias, R3-4)
   * - R2-1
     - The qualifier's reset had no signal for VDDQ being good, so RELEASE could power up high.
     - high
     - xo_bias makes RSTN from EN and a delayed VDDQ sense; every qualifier flop resets on it.
       The squarer's second stage is a Schmitt trigger, so CKRAW has whole edges while the crystal
       is at rest and the reset's release cannot corrupt the counter.
     - wake prints CLK and READY from EN (project rows clk_quiet_wake, ready_quiet_wake);
       qual_power ramps VDDQ with RSTN low (project row release_on_ramp)
   * - R2-2
     - The XOUT step at enable can raise AMPOK, and a count started then releases CLK early.
     - high
     - Until release, the count is cleared whenever synchronised AMPOK is low.
     - qualifier testbench; boot prints the swing at the first CLK edge (project row
       release_swing); boot at tt saw AMPOK rise twice and released CLK at 0.860 Vpp
   * - R2-3
     - The amplitude loop closes a second time through XOUT's DC level and the detector's coupling.
     - medium
     - The detector's coupling corner sits at 0.58 to 0.87 MHz over the corners and 0.52 to
       0.97 MHz over the crossings (peak_transfer, extracted detector).
     - project row detector_coupling (0.5 to 1 MHz); the model bench linearises the amplitude
       loop with the servo's share of a current into XOUT, from an AC run of the blocks at the
       regulated VCTL, and the NMOS's mean current under the swing (loop_hi and loop_lo, 93.5 to
       96.9 deg over the corners)
   * - R2-4
     - XIN had no DC path and would swing below VSS.
     - high
     - 1 Mohm of res_high_po from XOUT to XIN biases XIN at XOUT's mean.
     - boot prints XIN's lowest level after release (project row xin_floor)
   * - R2-5
     - A servo margin taken at rest misses the regulated state, where the core carries a quarter of
       its current.
     - medium
     - dcloop also holds VCTL at the regulated core current and reports the worst margin.
     - dcloop, both ranges, at rest and held
   * - R2-6
     - READY from the switched rail floats in power-down and can pulse during the rail's rise.
     - medium
     - READY is RDYQ ANDed with RSTN in an always-on gate in xo_squarer.
     - pdown prints READY's level (project row ready_quiet_pdown); wake prints READY from EN
   * - R3-1
     - An EN-low pulse shorter than about 3 us released the qualifier's reset while VDDQ ramped,
       because xo_bias's delay node QD decayed only through its resistor chain.
     - high
     - An NMOS on ENL discharges QD at once, and QD's capacitor is doubled, so RSTN rises about
       3.4 us after EN returns, whatever the length of the pulse (enpulse at tt, core and
       detector extracted).
     - enpulse: the analog blocks with the qualifier through d_cosim, oscillating at the
       regulated swing, EN low for 1 us (project rows rstn_after_pulse, clk_quiet_pulse and
       ready_quiet_pulse at every corner)
   * - R3-2
     - For about 12 us after EN the OTA had no input headroom, VCTL fell to its floor and AMPOK
       was high, and the precharge missed the gate.
     - medium
     - The OTA holds VCTL at VDD and AMPOK low until RSTN rises. While the precharge lasts,
       xo_peak pulls VB up through 1 Mohm and holds VPK at VREP, xo_core shorts its gate resistor
       to VGB, and xo_servo drives XIN to 0.47 VDD.
     - wake prints VCTL's sag below VDD and AMPOK's highest level from EN to 20 us (project rows
       vctl_start and ampok_start at every corner)
   * - R3-3
     - The amplitude loop's gain was about 60, so its crossover left the pole rows no margin.
     - medium
     - The OTA's pair is degenerated by 40 kohm a side, which halves its gain. steady prints the
       loop gain from the drive steps that bracket R1 and its crossover, the loop gain over
       2 pi times 2 L1 / R1.
     - project rows loop_gain_hi and loop_gain_lo (10 to 30), loop_crossover_hi and
       loop_crossover_lo (at most 7 kHz), with detector_pole at 70 kHz, ota_pole at 42 kHz and
       servo_crossover at 35 kHz, ten, six and five times that crossover, at every corner; the
       model's loop_hi and loop_lo with the measured poles and the servo
   * - R3-4
     - Duty with mismatch ran at tt only, and squarer_bias compared two nodes joined by
       1.5 Mohm, which measures nothing.
     - medium
     - The new lock runs duty's 30 samples at tt, ss_cold and ff_hot, each sample of 3 to 4 us.
       duty finds the first inverter's trip point, where its output equals its input, by a DC
       sweep of a current into G, and prints it against the replica's VB.
     - duty with 30 samples at three corners (rows duty_hi, duty_lo and squarer_bias)
   * - R3-5
     - xo_servo used the instance names XRS1 to XRS3 twice and joined node RS1 of the sense chain
       to the precharge replica.
     - medium
     - The replica's devices are XRR1 to XRR3 on node RR.
     - tests/test_circuits.py fails on a repeated instance name in any subcircuit
   * - R3-6
     - CI took 42 minutes of wall time and 213 CPU-minutes.
     - medium
     - steady's seeded run holds RELEASE on instead of counting the qualifier's 1024 cycles,
       duty's samples last 3 to 4 us, and the enfall record left CI. Drive steps that measure no
       frequency take steps of T/50, and the command benches run their ranges one after the other.
       R6-5 gives the present runs.
     - .ci/run prints its wall time and CPU time, 24 min 55 s and 120 min 11 s on 8 cores on a
       clean clone with the model, noise, push, qual and flow benches
   * - R4-1
     - xo_bias, xo_servo, xo_capbank, xo_ota and xo_squarer carried no estimated wire loads, so
       the duty figures and the servo's margin came from wire-free nodes.
     - medium
     - Each internal net of those five blocks, and each net a block drives to the others, carries
       a capacitor to VSS of 0.15 fF per um of its planned route, marked as an estimate until the
       block is drawn.
     - duty (rows duty_hi, duty_lo and squarer_bias with 30 samples at three corners) and dcloop
       (rows servo and servo_crossover) on the loaded netlists
   * - R4-2
     - idd_hi left out the qualifier's VDDQ current, since steady's seeded run holds RELEASE from
       a bench source.
     - medium
     - steady runs the kit-cell qualifier at the corner, counting at 10 MHz and at 5 MHz, and adds
       its VDDQ current to each range's supply current. The count is the qualifier's busiest
       state, so the figure bounds its current after release.
     - steady (row idd_hi, with idd_analog_hi_ua and idd_qualifier_hi_ua printed beside it)
   * - R4-3
     - The model's start-up was timed from the seed, while the row counts from EN.
     - low
     - The model bench runs the macro from an EN step at the corner with the crystal at rest and
       adds EN to RSTN and the settling of the gate and XOUT to every start-up figure.
     - model (rows startup_hi, startup_lo, trap_startup_hi and trap_startup_lo at ss_cold, with
       start_delay_us printed)
   * - R4-4
     - The datasheet gave other drive-cycle counts for the model's transistor swing than the
       bench used.
     - low
     - The model bench prints the counts it uses, and the datasheet takes them from the run.
     - model (agree_cycles_hi and agree_cycles_lo printed; rows agree_hi and agree_lo)
   * - R4-5
     - CI's wall time depended on the order in which signoff starts the benches, with boot at
       22.5 minutes and steady at about 17 minutes a corner.
     - medium
     - ngspice lowers trtol to 1 in every deck that holds the d_cosim qualifier, so boot and
       enpulse now keep the default of 7 (xtrtol), and wake too. boot and enpulse stop once their
       figures can be read. The overtone mode's seeded runs are one bench a range and hold their
       rows at tt.
     - .ci/run prints its wall and CPU time; the datasheet lists each bench's minutes
   * - R5-1
     - The overtone's negative resistance collapses where the trap's resonance with XOUT nears the
       overtone, and the kit's MIM corner and the inductor's tolerance move XOUT's leftover
       capacitance there together.
     - high
     - The traps (12 uH in the high range, 24 uH in the low range, each with a 1 nF DC block) sit
       0.75 and 0.83 of the overtone from it, with 18 pF (high) and 39 pF (low) switched onto
       XOUT. In the high range XIN keeps one 7 pF plate with an NMOS of about 380 ohm in its
       return, which adds a loss flat in frequency, and its other plate floats.
     - trap (rows trap_overtone_*, trap_fundamental_* and trap_fifth_*, each the worst of the
       inductor at -10%, nominal and +10% and Q 40 and 30, at three corners); trapring (rows
       trap_ring_hi and trap_ring_lo); crossings
   * - R5-2
     - The trap's DC block is a plain capacitor on XOUT at the servo's frequencies, so the
       servo's margin fell to 27 to 39 degrees and XOUT settled late after EN.
     - high
     - In the overtone mode the servo takes a lead path from XOUT (100 kohm and 4 pF into VGB),
       half of its tail and 0.7 pF on VGB, and a 0.47 VDD divider of about 560 ohm charges XOUT
       and the DC block while PRE is high.
     - dcloop with the overtone crystals and traps (rows trap_servo and trap_servo_crossover at
       three corners); wake (row trap_wake)
   * - R5-3
     - Without the trap an overtone crystal starts on its fundamental, and CLK is released at a
       third of the frequency with READY high.
     - medium
     - The datasheet states it with the untrapped figures, and the integrator checks CLK against
       the radio's reference once after assembly.
     - trap prints the untrapped real parts at fs/3, fs and 5 fs/3
   * - R5-4
     - A transistor start from a small seed does not fit CI in the overtone mode.
     - medium
     - CI shows the mode with the AC rows, a seeded run at the setpoint and the model at ss_cold.
       `make boot_overtone` runs the transistor start from a seed under a tenth of the swing at
       tt, high range, and its result is recorded in the datasheet.
     - steady_ovt_hi and steady_ovt_lo at tt (rows trap_swing_*, trap_clk_*, trap_duty_*,
       trap_idd_hi and trap_hold_*); model_overtone at ss_cold (trap_startup_hi and
       trap_startup_lo); the boot_overtone record
   * - R6-4
     - The trap bench's AC runs rested on an operating point that it did not print, and at ss_cold
       the untrapped case converged only by ngspice's transient fallback, to XOUT at 0.88 V
       against the trapped cases' 0.76 V.
     - low
     - The bench wires the top's blocks with the core's supply through a zero-volt source, keeps
       each AC run's operating point, and starts each one from the control nets' levels and the
       analog nets of the case before, so every case converges by Newton at the three corners.
     - trap prints core_ua_* and xout_v_* for each trapped case and untrapped_core_ua_* and
       untrapped_xout_v_* for the untrapped one, at three corners
   * - R6-5
     - CI was over its budget, 32 min 4 s and 181 CPU-minutes, with steady at 18 to 20 minutes a
       corner, over the 15 minutes of one run.
     - medium
     - steady's drive steps end on a zero of the motional current after a long first step and
       short later ones, and its seeded runs start at the pins' crest, settle 100 cycles and take
       steps of T/50, timed on XIN's phase. The whole macro's transient runs take KLU (and device
       bypass where no XSPICE device runs), dcloop finds its operating points by secant steps,
       noise brackets its sweep, push holds equal steps of T/50, duty and setpoint take steps no
       finer than their figures need, boot stops at 0.8% between its windows, and the overtone
       drive window holds five steps so that it lands on R3 the first time.
     - .ci/run prints its wall and CPU time; the datasheet's run-time table gives each bench's
       minutes at each corner from the clean-clone run
