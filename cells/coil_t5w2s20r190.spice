* coil_t5w2s20r190, written by luncoil draw from tests/cases/coils/coil_t5w2s20r190.toml
.subckt coil_t5w2s20r190 LA LC LB B
XL1 LA LC LB B inductor3 w=1.995u s=20u d=200.05u nr_r=5 l0=10.221150n
.ends coil_t5w2s20r190
