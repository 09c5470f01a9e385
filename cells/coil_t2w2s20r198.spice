* coil_t2w2s20r198, written by luncoil draw from tests/cases/coils/coil_t2w2s20r198.toml
.subckt coil_t2w2s20r198 LA LC LB B
XL1 LA LC LB B inductor3 w=2u s=20u d=348u nr_r=2 l0=3.554746n
.ends coil_t2w2s20r198
