* coil_t4w15s3r198, written by luncoil draw from tests/cases/coils/coil_t4w15s3r198.toml
.subckt coil_t4w15s3r198 LA LC LB B
XL1 LA LC LB B inductor3 w=15u s=3u d=258u nr_r=4 l0=8.020992n
.ends coil_t4w15s3r198
