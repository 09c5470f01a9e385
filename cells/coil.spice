* coil, written by luncoil draw from designs/coil.toml
.subckt coil LA LC LB B
XL1 LA LC LB B inductor3 w=10u s=2u d=106u nr_r=2 l0=0.811239n
.ends coil
