* coil_t4w6r100, written by luncoil draw from tests/cases/coils/coil_t4w6r100.toml
.subckt coil_t4w6r100 LA LC LB B
XL1 LA LC LB B inductor3 w=6u s=2u d=140u nr_r=4 l0=4.364640n
.ends coil_t4w6r100
