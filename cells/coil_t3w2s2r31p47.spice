* coil_t3w2s2r31p47, written by luncoil draw from tests/cases/coils/coil_t3w2s2r31p47.toml
.subckt coil_t3w2s2r31p47 LA LC LB B
XL1 LA LC LB B inductor3 w=1.995u s=2u d=42.97u nr_r=3 l0=0.676111n
.ends coil_t3w2s2r31p47
