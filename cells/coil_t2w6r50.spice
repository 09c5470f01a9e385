* coil_t2w6r50, written by luncoil draw from tests/cases/coils/coil_t2w6r50.toml
.subckt coil_t2w6r50 LA LC LB B
XL1 LA LC LB B inductor3 w=6u s=2u d=72u nr_r=2 l0=0.539396n
.ends coil_t2w6r50
