* coil_t2w4s8r100, written by luncoil draw from tests/cases/coils/coil_t2w4s8r100.toml
.subckt coil_t2w4s8r100 LA LC LB B
XL1 LA LC LB B inductor3 w=4u s=8u d=168u nr_r=2 l0=1.477270n
.ends coil_t2w4s8r100
