* third-overtone crystal bench models and the board trap
* Each branch n has Cn = C1/n^2 and Rn = n^2 R1 on the same L, with R3 the largest ESR allowed.
.subckt crystal_overtone A B r3=120 l=126.7m c3=2f c0=4p
RM1 A M1 {r3/9}
LM1 M1 M2 {l}
CM1 M2 B {9*c3}
RM3 A M3 {r3}
LM3 M3 M4 {l}
CM3 M4 B {c3}
RM5 A M5 {25*r3/9}
LM5 M5 M6 {l}
CM5 M6 B {9*c3/25}
C0 A B {c0}
CPA A 0 1.5p
CPB B 0 1.5p
CAB A B 0.5p
.ends

* 10 MHz and 5 MHz overtone crystals
.subckt crystal_overtone_hi A B
XC A B crystal_overtone r3=120 l=126.7m c3=2f c0=4p
.ends
.subckt crystal_overtone_lo A B
XC A B crystal_overtone r3=240 l=760m c3=1.333f c0=3.5p
.ends

* trap from XOUT to VSS: inductor with its loss at the overtone, and a DC block
* The loss is a series resistor set from Q at the overtone frequency f. VS stands at zero, except in
* a run seeded with XOUT at a crest, where it keeps the block at XOUT's mean until release.
.subckt trap A B l=12u q=40 f=10e6 cblock=1n seed=0 release=1n
LT A T1 {l}
RT T1 T2 {6.283185*f*l/q}
VS T2 T3 pwl(0 {seed} {release} {seed} {release+1n} 0)
CT T3 B {cblock}
.ends

* 10 MHz and 5 MHz traps, the inductor scaled by scale for its tolerance
* Each DC block puts its series resonance with the inductor near half the fundamental, so the
* trap keeps about 3/4 of its inductance there. The XOUT servo sees the block as a plain capacitor.
.subckt trap_hi A B scale=1 q=40 seed=0 release=1n
XT A B trap l={scale*12u} q={q} f=10e6 cblock=1n seed={seed} release={release}
.ends
.subckt trap_lo A B scale=1 q=40 seed=0 release=1n
XT A B trap l={scale*24u} q={q} f=5e6 cblock=1n seed={seed} release={release}
.ends
