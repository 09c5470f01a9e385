* coil_t3w10r120, written by luncoil draw from tests/cases/coils/coil_t3w10r120.toml
.subckt coil_t3w10r120 LA LC LB B
XL1 LA LC LB B inductor3 w=9.995u s=2u d=172.03u nr_r=3 l0=3.039628n
.ends coil_t3w10r120
