# godpierce_xo

godpierce_xo is a Pierce crystal-oscillator hard macro for SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 85 C). It is the reference clock of a duty-cycled radio's synthesizer, so its first figure
is start-up: from EN to a qualified clock within ten motional time constants. A range pin selects a
10 MHz or a 5 MHz AT-cut fundamental crystal.

A single NMOS in 15 units amplifies, with PMOS current sources as its load. XIN is coupled into the
NMOS gates through a MIM capacitor, and a PI servo biases the gates so that XOUT's mean sits at
0.47 VDD whatever the swing. An amplitude loop (a source-follower peak detector and a
five-transistor OTA) lets the core start at full current, about 13 times the crystal's loss, and
then cuts the current to hold the swing near 0.85 Vpp. A self-biased squarer takes XIN, and a small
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
the kit's models. The run named with each figure made it; `signoff run` repeats them all in CI.

RESULTS_TABLE

Rows not yet built, and why, are listed in `signoff/pending`, which CI prints.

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
