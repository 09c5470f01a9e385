* coil_t2w20s2r198, written by luncoil draw from tests/cases/coils/coil_t2w20s2r198.toml
.subckt coil_t2w20s2r198 LA LC LB B
XL1 LA LC LB B inductor3 w=20u s=2u d=312u nr_r=2 l0=2.655965n
.ends coil_t2w20s2r198
