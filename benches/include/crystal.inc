* crystal bench models with third-overtone arm, package and board
.subckt crystal A B r1=40 l1=14.07m c1=18f c0=4p
RM1 A M1 {r1}
LM1 M1 M2 {l1}
CM1 M2 B {c1}
RM3 A M3 {9*r1}
LM3 M3 M4 {l1}
CM3 M4 B {c1/9}
C0 A B {c0}
CPA A 0 1.5p
CPB B 0 1.5p
CAB A B 0.5p
.ends

* 10 MHz and 5 MHz crystals
.subckt crystal_hi A B
XC A B crystal r1=40 l1=14.07m c1=18f c0=4p
.ends
.subckt crystal_lo A B
XC A B crystal r1=80 l1=84.4m c1=12f c0=3.5p
.ends
