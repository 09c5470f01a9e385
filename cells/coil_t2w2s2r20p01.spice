* coil_t2w2s2r20p01, written by luncoil draw from tests/cases/coils/coil_t2w2s2r20p01.toml
.subckt coil_t2w2s2r20p01 LA LC LB B
XL1 LA LC LB B inductor3 w=2u s=2u d=28.02u nr_r=2 l0=0.185826n
.ends coil_t2w2s2r20p01
