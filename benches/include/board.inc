* bench supply, reference current and control pins
* The reference is a PMOS mirror from its own supply, so it has a real compliance and its
* current is not counted in the macro's VDD.
.subckt bench_reference VDDB IREF
IR RREF 0 10u
XM1 RREF RREF VDDB VDDB sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 IREF RREF VDDB VDDB sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
