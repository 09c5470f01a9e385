* coil_t2w20r150, written by luncoil draw from tests/cases/coils/coil_t2w20r150.toml
.subckt coil_t2w20r150 LA LC LB B
XL1 LA LC LB B inductor3 w=20u s=2u d=216u nr_r=2 l0=1.719062n
.ends coil_t2w20r150
