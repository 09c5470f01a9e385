* coil_t5w2s2r39p48, written by luncoil draw from tests/cases/coils/coil_t5w2s2r39p48.toml
.subckt coil_t5w2s2r39p48 LA LC LB B
XL1 LA LC LB B inductor3 w=1.995u s=2u d=43.01u nr_r=5 l0=1.895256n
.ends coil_t5w2s2r39p48
