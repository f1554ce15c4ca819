lossless tank at the push bench's settings
.option num_threads=1 method=trap trtol=1000
* 10 MHz tank started by its capacitor's charge, steps of T/50
L1 A 0 14.07m
C1 A 0 {1/(4*3.14159265358979*3.14159265358979*1e14*14.07m)} ic=0.4
.control
set wr_singlescale
set wr_vecnames
tran 2n 20u 0 2n uic
wrdata tank.dat v(a)
.endc
.end
