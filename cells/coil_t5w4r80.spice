* coil_t5w4r80, written by luncoil draw from tests/cases/coils/coil_t5w4r80.toml
.subckt coil_t5w4r80 LA LC LB B
XL1 LA LC LB B inductor3 w=3.995u s=2u d=104.05u nr_r=5 l0=4.918286n
.ends coil_t5w4r80
