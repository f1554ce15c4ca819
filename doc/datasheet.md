# godpierce_xo datasheet

godpierce_xo is a Pierce crystal-oscillator hard macro for SKY130 at 1.8 V. It drives a 10 MHz or a
5 MHz AT-cut fundamental crystal and releases a qualified clock once the oscillation has reached
its regulated swing. Every figure here is from the schematic with junction areas on every device.
No block is drawn yet, and the runs that made the figures are named beside them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| XIN | analog | crystal, gate side; coupled into the core gates through 3 pF, biased from XOUT through 1 Mohm |
| XOUT | analog | crystal, drain side; its mean is held at 0.47 VDD |
| IREF | current in | 10 uA from the supply through a source with real compliance; opened in power-down |
| EN | in | high runs the oscillator, low is power-down |
| RANGE | in | 1 selects 10 MHz, 0 selects 5 MHz; changed only while EN is low |
| CLK | out | qualified clock into 50 fF, low until released and low at once when EN falls |
| READY | out | high once CLK is released, driven low by an always-on gate in power-down |

## Blocks

| Block | Ports | Function |
|---|---|---|
| xo_bias | VDD VSS IREF EN RANGE NB ENH ENL RNGH RNGL VDDQ RSTN | IREF transmission gate and a five-unit NMOS diode (NB, 2 uA a unit), EN and RANGE buffers, PMOS header and clamp of the logic rail VDDQ, and RSTN, which is low while EN is low and for 3 us after VDDQ has risen |
| xo_core | VDD VSS XIN XOUT NB VCTL VGB RNGH ENH ENL | 15 NMOS units of W/L 4/0.5 on one gate node, 3 pF gate coupling, 1 Mohm gate bias from VGB, PMOS sources of 15 units (11 in the low range), current control from VCTL between a floor of 0.33 uA and a cap of 6 uA a unit, 1 Mohm XIN bias, pin clamps |
| xo_servo | VDD VSS XOUT NB ENH ENL RSTN VGB | PI amplifier that holds XOUT's mean at 0.47 VDD through VGB; precharges VGB to a one-unit replica while RSTN is low |
| xo_capbank | VSS XIN XOUT RNGL | 14 pF fixed and 6 pF switched MIM on each pin |
| xo_peak | VDD VSS XOUT NB ENH ENL VPK VREF | AC-coupled source-follower peak detector and its replica, body tied to source, setpoint drop in res_high_po |
| xo_ota | VDD VSS VPK VREF NB ENH ENL VCTL AMPOK | NMOS-input OTA with a resistive load and a 3 pF output pole; AMPOK when VCTL leaves its full-gain rail |
| xo_squarer | VDD VSS XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY | AC-coupled first inverter biased from a shorted-inverter replica, a Schmitt stage and an inverter to CKRAW, CLK = RELEASE and RSTN, READY = RDYQ and RSTN |
| xo_qualifier | VDDQ VSS CKRAW RSTN AMPOK RELEASE RDYQ | SystemVerilog, 47 kit cells on VDDQ: reset and AMPOK synchronisers, a 10-bit count of CKRAW edges that is cleared while AMPOK is low, release on a falling edge, counter clock gated after release |

The port lists differ from the plan in four places, each for a finding of the second review. xo_bias
gives RSTN, xo_servo takes it for its precharge, the qualifier resets on it instead of on EN, and
xo_squarer gates CLK and READY with it.

## Operation

With EN low, the IREF gate is open and NB is pulled to VSS, the pin clamps hold XIN and XOUT at VSS,
VCTL sits at its full-gain rail, VDDQ is clamped and RSTN, CLK and READY are low. When EN rises the
bias and VDDQ come up, and for the 3 us that RSTN stays low the servo holds VGB at the gate voltage
of one core unit at full current, so XOUT starts near its working level. The core then starts at
full current, which gives a negative resistance of 13 to 17 times R1 (rneg, schematic, three
corners). As XOUT's swing nears 0.85 Vpp
the detector's VPK reaches VREF, the OTA pulls VCTL down and the core's current falls until the
swing holds. AMPOK rises when VCTL leaves its rail, and the qualifier counts 1024 rising edges of CKRAW
while it stays high, then releases CLK on a falling edge.

The servo is a PI amplifier. Its proportional path is scaled by a resistive divider on the sense
input, and its integral path comes from a 2 Mohm and 6 pF network on VGB. The gate's capacitive
coupling to XIN and XOUT closes an inner loop that raises the XOUT node's gain at tens of kHz, so
the servo crosses over at 44 to 63 kHz (dcloop at tt, schematic), well above the amplitude loop.

## Results

All figures are from the schematic. The rows of the specification come from the `signoff run
signoff/godpierce_xo.toml` that `.ci/run` makes on these circuits, and `doc/results.md` gives each
row at each corner. The README's table holds the worst of each.

![XOUT swing from EN, high range at tt, from the boot bench](boot_hi_tt.png)

![Negative resistance against swing with the loop closed, from the steady drive steps](rneg_swing.png)

Boot at tt (high range, crystal seeded at 50 V on C1) releases CLK 309 us after EN with XOUT at
0.863 Vpp, and settles at 0.865 Vpp. AMPOK rose three times in the run, and CLK was released only
once XOUT had reached 0.863 Vpp. XIN's lowest level after release is 0.38 V.

The core's headroom on the steady drive steps is 0.151 V at ss_cold in the high range, against the
project's 0.15 V. It is least on the lowest step, where the loop has not yet cut the core current.

### EN falling while oscillating

`make enfall` runs the whole circuit at its regulated swing with RELEASE held high and drops EN.
These figures are from that run on these circuits, schematic.

| Corner | Range | Swing before EN falls | Lowest XIN | Lowest XOUT | CLK 50 ns after EN falls |
|---|---|---|---|---|---|
| ss_cold | high | 0.855 Vpp | -52 mV | -52 mV | low |
| ss_cold | low | 0.858 Vpp | -31 mV | -31 mV | low |
| ff_hot | high | 0.867 Vpp | -57 mV | -57 mV | low |
| ff_hot | low | 0.881 Vpp | -34 mV | -34 mV | low |

### Run times

Each `signoff sim` of steady took about 18 minutes a corner with the three corners side by side on
8 cores, and boot took about 17 minutes at tt. The steady bench is allowed 60 minutes and boot 60.
