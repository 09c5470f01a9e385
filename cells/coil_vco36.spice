* coil_vco36, written by luncoil draw from designs/vco36.sized.toml
.subckt coil_vco36 LA LC LB B
XL1 LA LC LB B inductor3 w=11.575u s=3.77u d=185.21u nr_r=5 l0=8.780609n
.ends coil_vco36
