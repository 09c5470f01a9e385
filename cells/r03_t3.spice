* r03_t3, written by luncoil draw from tests/cases/coils/r03_t3.toml
.subckt r03_t3 LA LC LB B
XL1 LA LC LB B inductor3 w=2.625u s=6.55u d=132.65u nr_r=3 l0=2.411565n
.ends r03_t3
