godpierce_xo loop setpoint: detector and OTA together, the XOUT swing that puts VCTL at its regulated level
* no random sources; signoff sets the seed
.option num_threads=1 method=trap

* supply and enables
VDD VDD 0 {vdd}
VENH ENHS 0 {vdd}
RENH ENHS ENH 1k
VENL ENLS 0 0
RENL ENLS ENL 1k

* bias emulation, 10 uA into five NB units
.include benches/include/bias.inc
XNB VDD NB bench_bias

* XOUT at 10 MHz through 1 kohm, four swings of 5 us from 0.77 to 0.98 Vpp
BX XS 0 V = 0.85 + pwl(time, 0, 0.385, 5u, 0.385, 5.01u, 0.42, 10u, 0.42, 10.01u, 0.455, 15u, 0.455, 15.01u, 0.49, 20u, 0.49) * sin(6.283185307e7 * time)
RX XS XOUT 1k

* detector and OTA as in godpierce_xo_analog, start-up switches off
XPEAK VDD 0 XOUT NB ENH ENL ENL ENH VPK VREF xo_peak
XOTA VDD 0 VPK VREF NB ENH ENL ENH 0 VCTL AMPOK xo_ota

* core current-control gate and the AMPOK gate
CCTL VCTL 0 100f
CAMP AMPOK 0 10f

.save v(xout) v(vctl)

.control
set wr_singlescale
set wr_vecnames

* 20 points a cycle, since the post script reads the peaks of each swing through parabolas
tran 5n 20u 0 5n
wrdata setpoint.dat v(xout) v(vctl)
.endc
.end
