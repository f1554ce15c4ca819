# godpierce_xo

godpierce_xo is a Pierce crystal-oscillator hard macro for SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 85 C). It is the reference clock of a duty-cycled radio's synthesizer, so its first figure
is start-up: from EN to a qualified clock within ten motional time constants. A range pin selects a
10 MHz or a 5 MHz AT-cut fundamental crystal.

A single NMOS in 15 units amplifies, with PMOS current sources as its load. XIN is coupled into the
NMOS gates through a MIM capacitor, and a PI servo biases the gates so that XOUT's mean sits at
0.47 VDD whatever the swing. An amplitude loop (a source-follower peak detector and a
five-transistor OTA) lets the core start at full current, 13 to 17 times the crystal's loss in
the rneg bench (schematic), and then cuts the current to hold the swing near 0.85 Vpp. A self-biased squarer takes XIN, and a small
SystemVerilog qualifier releases CLK after 1024 cycles at full swing.

```
  XIN ---+---------------------------------------------+--- XOUT
         |                                              |
   xo_capbank      xo_core: Cg into 15 NMOS units,      |     xo_capbank
         |         PMOS sources set by VCTL             |
         |              ^ VGB             ^ VCTL        |
         |         xo_servo (PI) <--- XOUT's mean       |
         |                          xo_ota <-- xo_peak (AC-coupled XOUT)
         |                              | AMPOK
         v                              v
   xo_squarer --- CKRAW ---> xo_qualifier (VDDQ) --- RELEASE, RDYQ
         |                                              
         +--> CLK (50 fF), READY
   xo_bias: IREF switch and mirror, EN and RANGE buffers, VDDQ header, RSTN
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with
the kit's models at tt, ss_cold and ff_hot. Each comes from the bench named beside it, in the
`signoff run signoff/godpierce_xo.toml` that `.ci/run` makes on these circuits. `doc/results.md`,
written from that run by `scripts/results.py`, gives every row at every corner.

| Figure | Worst over the corners | Limit | Run |
|---|---|---|---|
| Negative resistance at full gain, 10 / 5 MHz | 537 / 1158 ohm (ss_cold) | at least 160 / 320 ohm | rneg |
| Regulated XOUT swing, 10 / 5 MHz | 0.857 / 0.861 Vpp (ss_cold) | 0.6 to 1.2 Vpp | steady |
| Released CLK above fs, 10 / 5 MHz | 625 to 721 / 330 to 385 ppm | 0 to 2250 / 1714 ppm | steady |
| Supply current, high range, CLK running | 72.6 uA (tt) | at most 500 uA | steady |
| CLK duty cycle, 30 mismatch samples | 48.3% (tt, sample 27) | 45 to 55% | duty |
| Swing after boot from a seeded start, release at 309 us | 0.865 Vpp (tt) | 0.6 to 1.2 Vpp | boot |
| XOUT servo phase margin | 76.7 deg (ss_cold) | at least 60 deg | dcloop |
| Wake, EN to settled bias | 88.4 us (tt) | at most 100 us | wake |
| Power-down current | 10.8 nA (ff_hot) | at most 200 nA | pdown |

The start-up rows, the first figure of the specification, wait for the model and are not measured
yet. Rows not yet built, and why, are listed in `signoff/pending`, which CI prints.

## Getting started

On a machine with the tools of this project (ngspice, Icarus Verilog, Yosys, the sky130A kit under
`$PDK_ROOT` and `signoff`):

```
make steady     # the regulated swing and the seeded whole circuit at the typical corner
make test       # the measurement code's tests, then signoff run on each configuration
```

`make NAME` runs one bench at the typical corner (rneg, steady, duty, wake, dcloop, pdown, boot),
and `make enfall` records EN falling while oscillating at ss_cold and ff_hot.

## Sign-off

The project is judged by `signoff`, a tool it needs and does not contain. `signoff run
signoff/godpierce_xo.toml` runs every bench at the corners of the locked limits and holds each
figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, the top, and the generated kit-cell netlist of the qualifier |
| rtl | the qualifier in SystemVerilog and its Icarus testbench |
| benches | ngspice decks, the steady command bench and the Python post scripts |
| xomeasure | measurement code: crossings, frequency, duty, fundamental, envelope |
| signoff | the configuration, the locked limits and the pending list |
| scripts | qualifier synthesis and its SPICE writer |
| tests | tests of the measurement code, test cases and planted faults |
| doc | datasheet, design review and design failures |
