* coil_vco36, written by luncoil draw from designs/vco36.sized.toml
.subckt coil_vco36 LA LC LB B
XL1 LA LC LB B inductor3 w=12.43u s=3.79u d=260.14u nr_r=4 l0=8.195447n
.ends coil_vco36
