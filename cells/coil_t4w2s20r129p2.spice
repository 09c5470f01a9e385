* coil_t4w2s20r129p2, written by luncoil draw from tests/cases/coils/coil_t4w2s20r129p2.toml
.subckt coil_t4w2s20r129p2 LA LC LB B
XL1 LA LC LB B inductor3 w=2u s=20u d=122.4u nr_r=4 l0=4.108417n
.ends coil_t4w2s20r129p2
