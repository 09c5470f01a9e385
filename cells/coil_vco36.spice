* coil_vco36, written by luncoil draw from designs/vco36.sized.toml
.subckt coil_vco36 LA LC LB B
XL1 LA LC LB B inductor3 w=11.7u s=10.31u d=235.84u nr_r=4 l0=7.254106n
.ends coil_vco36
