* coil_t5w15p74s2r198, written by luncoil draw from tests/cases/coils/coil_t5w15p74s2r198.toml
.subckt coil_t5w15p74s2r198 LA LC LB B
XL1 LA LC LB B inductor3 w=15.735u s=2u d=222.65u nr_r=5 l0=10.615431n
.ends coil_t5w15p74s2r198
