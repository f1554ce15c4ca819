# godpierce_xo

godpierce_xo is a Pierce crystal-oscillator hard macro for SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 85 C). It is the reference clock of a duty-cycled radio's synthesizer, so its first figure
is start-up: from EN to a qualified clock within ten motional time constants. A range pin selects a
10 MHz or a 5 MHz AT-cut crystal, and an overtone pin runs a third-overtone crystal at the same
frequency with an LC trap on the board.

A single NMOS in 15 units amplifies, with PMOS current sources as its load. XIN is coupled into the
NMOS gates through a MIM capacitor, and a PI servo biases the gates so that XOUT's mean sits at
0.47 VDD whatever the swing. An amplitude loop (a source-follower peak detector and a degenerated
five-transistor OTA) lets the core start at full current, 13 to 17 times the crystal's loss in the
rneg bench (extracted core), and then cuts the current to hold the swing near 0.85 to 0.9 Vpp. A
self-biased squarer takes XIN, and a small SystemVerilog qualifier releases CLK after 1024 cycles
at full swing.

```
  XIN ---+---------------------------------------------+--- XOUT ---+
         |                                              |            |
   xo_capbank      xo_core: Cg into 15 NMOS units,      |     xo_capbank       board trap
   (XIN plates     PMOS sources set by VCTL             |     (overtone        (overtone mode:
    opened in           ^ VGB             ^ VCTL        |      plates)          L and DC block)
    overtone, hi)  xo_servo (PI, overtone lead) <--- XOUT's mean, XOUT precharge
         |                          xo_ota <-- xo_peak (AC-coupled XOUT)
         |                              | AMPOK
         v                              v
   xo_squarer --- CKRAW ---> xo_qualifier (VDDQ) --- RELEASE, RDYQ
         |
         +--> CLK (50 fF), READY
   xo_bias: IREF switch and mirror, EN, RANGE and OVERTONE buffers, VDDQ header, RSTN
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| XIN, XOUT | analog | crystal; in the overtone mode the trap goes from XOUT to VSS |
| IREF | current in | 10 uA from the supply through a source with real compliance |
| EN | in | high runs the oscillator, low is power-down |
| RANGE | in | 1 selects 10 MHz, 0 selects 5 MHz; changed only while EN is low |
| OVERTONE | in | 1 runs a third-overtone crystal with its trap, 0 a fundamental crystal; changed only while EN is low |
| CLK | out | qualified clock into 50 fF, low until released |
| READY | out | high once CLK is released |

## Results

xo_core and xo_peak are drawn in Magic, and every figure below that involves them is from their
extracted netlists (capacitance only). The other blocks are simulated from their schematics, in
ngspice 45 with the kit's models at tt, ss_cold and ff_hot. Each figure comes from the bench named
beside it, in the `signoff run` of signoff/godpierce_xo.toml, signoff/xo_core.toml and
signoff/xo_peak.toml that `.ci/run` makes on these circuits. Start-up comes from the Verilog-A
model, whose parameters the model bench takes from the transistor blocks at the same corner. The
datasheet (`doc/datasheet.md`) gives every row at every corner with its view and run, and
`doc/crossings.md` the crossings.

| Figure | Worst over the corners | Limit | Run |
|---|---|---|---|
| Start-up, EN to CLK release from 1 uV at XOUT, 10 / 5 MHz, model | 2.31 / 2.03 tau (ss_cold) | at most 10 tau | model |
| Model's regulated swing against the transistors', 10 / 5 MHz | 5.1 / 4.5% (tt) | at most 10% | model |
| Amplitude loop phase margin with the servo, 10 / 5 MHz, model | 93.8 / 95.2 deg (ff_hot) | at least 60 deg | model |
| Negative resistance at full gain, 10 / 5 MHz | 523 / 1139 ohm (ss_cold) | at least 160 / 320 ohm | rneg |
| Regulated XOUT swing, 10 / 5 MHz | 0.839 / 0.854 Vpp (ss_cold) | 0.6 to 1.2 Vpp | steady |
| Released CLK above fs, 10 / 5 MHz | 675 to 776 / 365 to 427 ppm | 0 to 2250 / 1714 ppm | steady |
| Supply current, high range, CLK running, qualifier included | 65.2 uA (tt) | at most 500 uA | steady |
| CLK duty cycle, 30 mismatch samples a corner | 48.7% (ss_cold and ff_hot) | 45 to 55% | duty |
| Swing after boot from a seed under 10% of the swing, release 281 us after EN | 0.884 Vpp (tt) | 0.6 to 1.2 Vpp | boot |
| XOUT servo phase margin | 65.7 deg (ss_cold) | at least 60 deg | dcloop |
| Wake, EN to settled bias | 38.7 us (tt) | at most 100 us | wake |
| Power-down current | 11.0 nA (ff_hot) | at most 200 nA | pdown |
| Amplitude loop gain, 10 / 5 MHz | 14.5 to 20.0 / 14.5 to 21.0 | 10 to 30 (project) | steady |
| RSTN after a 1 us EN-low pulse; cycles to CLK | 2.65 us; 1061 cycles (ff_hot) | at least 2 us; 1024 (project) | enpulse |
| Core transconductance at full gain, drawn block alone | 1.545 mS (ff_hot) | at least 0.40 mS (project) | core_gm |
| Qualifier against its reference model; unknown outputs after reset | 0; 0 of 4500 samples | 0; 0 | qual |
| Qualifier in the stock OpenROAD flow: route violations; setup / hold slack, 5% derate | 0; 24.28 / 0.21 ns (hold at fast) | 0; at least 0 ns | flow |
| Phase noise at 10 kHz, 10 MHz, estimate from .noise | -154.5 dBc/Hz (ff_hot) | at most -135 dBc/Hz (stretch) | noise |
| Pushing from 1.62 to 1.98 V, 10 / 5 MHz | +0.2 to +3.5 / -1.0 to +4.5 ppm | printed (stretch) | push |

The overtone mode, with its trap on the board:

| Figure | Worst over the corners | Limit | Run |
|---|---|---|---|
| Negative resistance at the overtone, trap at -10%, nominal, +10%, Q 40 and 30, 10 / 5 MHz | 531.7 / 971.6 ohm (ss_cold) | at least 480 / 960 ohm (project) | trap |
| Real part at the fundamental, 10 / 5 MHz | 896.2 / 583.1 ohm | at least 0 (project) | trap |
| Real part at the fifth overtone, 10 / 5 MHz | -142.8 / -324.0 ohm (ff_hot) | at least -166.7 / -333.3 ohm (project) | trap |
| Servo phase margin and crossover with the trap | 68.1 deg (ss_cold), 44.3 kHz (ff_hot) | at least 60 deg, 35 kHz (project) | dcloop |
| Wake with the trap | 37.4 us (ss_cold) | at most 100 us (project) | wake |
| Start-up from EN, 10 / 5 MHz, model | 7.65 / 7.49 tau3 (ss_cold) | at most 10 tau3 (project) | model_overtone |
| Regulated swing, CLK above fs, duty, supply current, 10 MHz, seeded | 0.722 Vpp, 107 ppm, 49.5%, 135 uA (tt) | 0.6 to 1.2 Vpp, 0 to 250 ppm, 45 to 55%, 500 uA (project) | steady_ovt_hi |

What is still open, and why, is listed in `signoff/pending`, which CI prints: one planted slip
that stays under its limit, the overtone mode's trap rows at five of the six crossings, its
seeded runs outside tt, where the high range regulates under 0.6 Vpp at ss_cold, and its loop
gain, which no row holds yet.

The clean clone's `.ci/run` on commit edebf2a took 18 min 46 s of wall time and 97 CPU-minutes on 8
cores, and the datasheet lists each bench's minutes.

## Getting started

On a machine with the tools of this project (ngspice, OpenVAF, Icarus Verilog, Yosys, Magic, netgen,
KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT` and
`signoff`):

```
make steady     # the regulated swing and the seeded whole circuit at the typical corner
make test       # the measurement code's tests, then signoff run on each configuration
```

`make NAME` runs one bench at the typical corner (rneg, steady, duty, wake, dcloop, pdown, boot,
enpulse, noise, push, trap, trapring). `make layout` draws xo_core and xo_peak into build/layout with Magic, `make
model` compiles the Verilog-A model, and `make flow` takes the qualifier through the stock OpenROAD
flow into build/flow. Three records run outside CI: `make enfall` records EN falling while
oscillating at ss_cold and ff_hot, `make boot_overtone` starts the overtone mode on transistors
from a seed under a tenth of the swing at tt, and `scripts/crossings.sh` runs each block's
shortest bench at the crossings into doc/crossings.md.

## Sign-off

The project is judged by `signoff`, a tool it needs and does not contain. `signoff run
signoff/godpierce_xo.toml` runs every bench at the corners of the locked limits, on the extracted
core and detector, and holds each figure to the specification. `signoff/xo_core.toml` and
`signoff/xo_peak.toml` judge the two drawn blocks alone: DRC, LVS, extraction and one row each.
The last line of each run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, the top, and the generated kit-cell netlist of the qualifier |
| rtl | the qualifier in SystemVerilog, its Icarus testbench with a reference model, and its reset test |
| model | the Verilog-A start-up model: the core as a Bessel-law transconductor and the amplitude loop |
| flow | the stock OpenROAD flow's configuration, constraints and slack script for the qualifier |
| benches | ngspice decks, the command benches (steady, model, wake, push, qual, flow) and the Python post scripts |
| xomeasure | measurement code: crossings, frequency, duty, fundamental, envelope |
| signoff | the configurations, the locked limits and the pending list |
| layout | one Magic script a drawn block |
| records | the configuration of the records that run outside CI |
| scripts | qualifier synthesis and its SPICE writer, layout pictures, the crossings run, plots, the results table and the run-time table |
| tests | tests of the measurement code, test cases and planted faults |
| doc | datasheet, design review and design failures |
