* coil_t3w5s8r198, written by luncoil draw from tests/cases/coils/coil_t3w5s8r198.toml
.subckt coil_t3w5s8r198 LA LC LB B
XL1 LA LC LB B inductor3 w=4.995u s=8u d=334.03u nr_r=3 l0=6.865810n
.ends coil_t3w5s8r198
