lossless tank at the frequency benches' settings
.option num_threads=1 method=trap
* 10 MHz tank started by its capacitor's charge
L1 A 0 14.07m
C1 A 0 {1/(4*3.14159265358979*3.14159265358979*1e14*14.07m)} ic=0.4
.control
set wr_singlescale
set wr_vecnames
tran 1n 20u 0 1n uic
wrdata tank.dat v(a)
.endc
.end
