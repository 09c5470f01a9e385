* coil_t2w29p99s2r198, written by luncoil draw from tests/cases/coils/coil_t2w29p99s2r198.toml
.subckt coil_t2w29p99s2r198 LA LC LB B
XL1 LA LC LB B inductor3 w=29.99u s=2u d=272.04u nr_r=2 l0=2.136380n
.ends coil_t2w29p99s2r198
