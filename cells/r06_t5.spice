* r06_t5, written by luncoil draw from tests/cases/coils/r06_t5.toml
.subckt r06_t5 LA LC LB B
XL1 LA LC LB B inductor3 w=2.415u s=5.65u d=188.41u nr_r=5 l0=9.550045n
.ends r06_t5
