* coil_t4w2s2r35p48, written by luncoil draw from tests/cases/coils/coil_t4w2s2r35p48.toml
.subckt coil_t4w2s2r35p48 LA LC LB B
XL1 LA LC LB B inductor3 w=2u s=2u d=42.96u nr_r=4 l0=1.200861n
.ends coil_t4w2s2r35p48
