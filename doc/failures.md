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
