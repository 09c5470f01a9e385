* coil_vco36, written by luncoil draw from designs/vco36.sized.toml
.subckt coil_vco36 LA LC LB B
XL1 LA LC LB B inductor3 w=8.09u s=7.65u d=207.92u nr_r=4 l0=6.458947n
.ends coil_vco36
