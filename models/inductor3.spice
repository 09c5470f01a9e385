* inductor3, the first model of luncoil's coil, written by hand
* Each half is the current-sheet inductance in series with the TopMetal2 squares,
* and the oxide capacitance to B is split between the two ends. The halves are
* not coupled, and there is no skin effect or substrate loss yet.
.subckt inductor3 LA LC LB B w=10u s=2u d=106u nr_r=2
* The deck's d is the inner diameter across the flats.
.param r = {d/2 + (nr_r-1)*s + nr_r*w}
.param dout = {2*r}
.param din = {dout - 2*nr_r*w - 2*(nr_r-1)*s}
.param davg = {(dout + din)/2}
.param fill = {(dout - din)/(dout + din)}
.param ltotal = {4*3.14159265e-7*nr_r*nr_r*davg*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}
.param length = {nr_r*6.6274*(r - w/2 - (nr_r-1)*(w+s)/2)}
.param rtotal = {0.011*length/w}
.param cox = {3.9*8.854e-12/11.23u*length*w}
L1 LA 1 {ltotal/2}
R1 1 LC {rtotal/2}
L2 LB 2 {ltotal/2}
R2 2 LC {rtotal/2}
C1 LA B {cox/4}
C2 LB B {cox/4}
C3 LC B {cox/2}
.ends inductor3
