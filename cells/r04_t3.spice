* r04_t3, written by luncoil draw from tests/cases/coils/r04_t3.toml
.subckt r04_t3 LA LC LB B
XL1 LA LC LB B inductor3 w=5.195u s=6.17u d=306.57u nr_r=3 l0=6.275951n
.ends r04_t3
