* xo_qualifier as Icarus RTL through d_cosim; needs build/xo_qualifier.vvp (make qual-vvp)

* analog to digital
* Thresholds sit at half of VDD. Bridges and d_cosim get 10 ps delays in place of the XSPICE default of 1 ns.
aqual_in [CKRAW RSTN AMPOK] [qual_ckraw qual_rstn qual_ampok] qual_adc
.model qual_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
* Icarus maps the bracketed nodes to the module's inputs and outputs in declaration order.
aqual [qual_ckraw qual_rstn qual_ampok] [qual_release qual_rdyq] qual_rtl
.model qual_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/xo_qualifier.vvp"] delay=10p

* digital to analog, 1 ns edges, 1 kohm out
aqual_out [qual_release qual_rdyq] [qual_release_drive qual_rdyq_drive] qual_dac
.model qual_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n
Rqual_release qual_release_drive RELEASE 1k
Rqual_rdyq qual_rdyq_drive RDYQ 1k
