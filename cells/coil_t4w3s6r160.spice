* coil_t4w3s6r160, written by luncoil draw from tests/cases/coils/coil_t4w3s6r160.toml
.subckt coil_t4w3s6r160 LA LC LB B
XL1 LA LC LB B inductor3 w=3u s=6u d=260u nr_r=4 l0=9.112921n
.ends coil_t4w3s6r160
