* coil_t4w17p42s2r198, written by luncoil draw from tests/cases/coils/coil_t4w17p42s2r198.toml
.subckt coil_t4w17p42s2r198 LA LC LB B
XL1 LA LC LB B inductor3 w=17.42u s=2u d=244.64u nr_r=4 l0=7.512687n
.ends coil_t4w17p42s2r198
