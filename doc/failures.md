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
