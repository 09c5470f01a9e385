cap_cmim against w and l: C at 1 MHz, C and G at 3.6 GHz seen from PLUS, MINUS at 0
* @corner

* one island per size, driven at PLUS
Vp0 p0 0 dc 0 ac 1
X0 p0 0 cap_cmim w=5u l=5u

Vp1 p1 0 dc 0 ac 1
X1 p1 0 cap_cmim w=10u l=10u

Vp2 p2 0 dc 0 ac 1
X2 p2 0 cap_cmim w=20u l=20u

Vp3 p3 0 dc 0 ac 1
X3 p3 0 cap_cmim w=40u l=40u

Vp4 p4 0 dc 0 ac 1
X4 p4 0 cap_cmim w=10u l=20u

.control
compose widths values 5 10 20 40 10
compose lengths values 5 10 20 40 20
let omega_lf = 2*pi*1e6
let omega_rf = 2*pi*3.6e9

ac lin 1 1e6 1e6
set lfplot = $curplot
ac lin 1 3.6e9 3.6e9
set rfplot = $curplot

foreach n 0 1 2 3 4
  let width = widths[$n]
  let length = lengths[$n]
  setplot $lfplot
  let clf = imag(-i(vp$n))/omega_lf
  set lf = "$&clf"
  setplot $rfplot
  let crf = imag(-i(vp$n))/omega_rf
  let grf = real(-i(vp$n))
  echo "row $&width $&length $lf $&crf $&grf"
end
.endc

.end
