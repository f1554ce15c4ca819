godpierce_xo qualifier power-down leakage and power-up state, kit-cell netlist
.option num_threads=1
.option method=trap klu

* The first run holds everything static for the leakage; the control block then
* alters the sources into the power-up run (rail ramp and clock, RSTN low).
VQ VQS 0 PWL(0 {vdd} 2u {vdd})
* header on-resistance
RQ VQS VDDQ 20

* CKRAW at 10 MHz once altered, 2 ns edges
* Its first edge lies past the leakage run, whose steps then grow to 10 ns.
VCK CKS 0 PULSE(0 0 10u 2n 2n 48n 100n)
RCK CKS CKRAW 1k
VRS RSS 0 0
RRS RSS RSTN 1k
VAM AMS 0 0
RAM AMS AMPOK 1k

XQ VDDQ 0 CKRAW RSTN AMPOK RELEASE RDYQ xo_qualifier

* next stages: one gate input each
CREL RELEASE 0 5f
CRDY RDYQ 0 5f

.control
save i(VQ) v(VDDQ) v(RELEASE) v(RDYQ)

* leakage: RSTN low, inputs low, rail at VDD
tran 10n 2u
meas tran iq_avg avg i(VQ) from=1.5u to=2u
meas tran vddq_v find v(VDDQ) at=2u
let ipd_logic_na = -iq_avg*1e9
echo "ipd_logic_na = $&ipd_logic_na"
* A vector lives in its run's plot, so the rail level is kept as a variable.
set rail = $&vddq_v

* power-up: rail from 0 to VDD over 2 us with RSTN low and CKRAW running, AMPOK low
* RSTN stays low, the case of the row, so the flops are held in reset and the steps may reach 2 ns.
* Once the reset ends, 1 ns steps across CKRAW's edges can leave the kit-cell flops in a wrong state
* at a crossing, which 0.1 ns steps do not.
alter @VQ[pwl] = [ 0 0 2u $rail ]
alter @VCK[pulse] = [ 0 $rail 25n 2n 2n 48n 100n ]
* The run ends 10 CKRAW cycles after the rail is up.
tran 2n 3u
meas tran release_max max v(RELEASE)
meas tran rdyq_max max v(RDYQ)
meas tran rdyq_end find v(RDYQ) at=3u
let half = 0.5*$rail
let release_after_ramp = (release_max gt half) or (rdyq_max gt half)
echo "release_after_ramp = $&release_after_ramp"
echo "rdyq_v = $&rdyq_end"
.endc
.end
