* coil_t3w19p46s2r198, written by luncoil draw from tests/cases/coils/coil_t3w19p46s2r198.toml
.subckt coil_t3w19p46s2r198 LA LC LB B
XL1 LA LC LB B inductor3 w=19.455u s=2u d=271.27u nr_r=3 l0=4.773342n
.ends coil_t3w19p46s2r198
