* coil_t3w6s6p02r100, written by luncoil draw from tests/cases/coils/coil_t3w6s6p02r100.toml
.subckt coil_t3w6s6p02r100 LA LC LB B
XL1 LA LC LB B inductor3 w=5.995u s=6.02u d=139.95u nr_r=3 l0=2.438067n
.ends coil_t3w6s6p02r100
