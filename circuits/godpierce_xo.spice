* godpierce_xo top: wires the leaf blocks

* every analog block; the qualifier pins come out for the long runs
.subckt godpierce_xo_analog VDD VSS XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ
XBIAS VDD VSS IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN xo_bias
XCORE VDD VSS XIN XOUT NB VCTL VGB RNGH ENH ENL PRE xo_core
XSERVO VDD VSS XOUT XIN NB ENH ENL RSTN OVTH OVTL VGB PRE PREB xo_servo
XBANK VSS XIN XOUT RNGL OVTH OVTL xo_capbank
XPEAK VDD VSS XOUT NB ENH ENL PRE PREB VPK VREF xo_peak
XOTA VDD VSS VPK VREF NB ENH ENL RSTN OVTH VCTL AMPOK xo_ota
XSQ VDD VSS XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY xo_squarer
.ends

.subckt godpierce_xo VDD VSS XIN XOUT IREF EN RANGE OVERTONE CLK READY
XA VDD VSS XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
XQUAL VDDQ VSS CKRAW RSTN AMPOK RELEASE RDYQ xo_qualifier
.ends
