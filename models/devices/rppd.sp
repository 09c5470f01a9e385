rppd against w and l: R with 1 mV across, and the body C at 1 MHz from both ends tied to bn
* @corner

* one island per size: "r" with 1 mV across, "c" with both ends tied and driven against bn at 0
Vr0 r0 0 dc 1m
Xr0 r0 0 0 rppd w=0.5u l=2u b=0
Vc0 c0 0 dc 0 ac 1
Xc0 c0 c0 0 rppd w=0.5u l=2u b=0

Vr1 r1 0 dc 1m
Xr1 r1 0 0 rppd w=0.5u l=5u b=0
Vc1 c1 0 dc 0 ac 1
Xc1 c1 c1 0 rppd w=0.5u l=5u b=0

Vr2 r2 0 dc 1m
Xr2 r2 0 0 rppd w=0.5u l=10u b=0
Vc2 c2 0 dc 0 ac 1
Xc2 c2 c2 0 rppd w=0.5u l=10u b=0

Vr3 r3 0 dc 1m
Xr3 r3 0 0 rppd w=0.5u l=20u b=0
Vc3 c3 0 dc 0 ac 1
Xc3 c3 c3 0 rppd w=0.5u l=20u b=0

Vr4 r4 0 dc 1m
Xr4 r4 0 0 rppd w=0.5u l=50u b=0
Vc4 c4 0 dc 0 ac 1
Xc4 c4 c4 0 rppd w=0.5u l=50u b=0

Vr5 r5 0 dc 1m
Xr5 r5 0 0 rppd w=1.0u l=2u b=0
Vc5 c5 0 dc 0 ac 1
Xc5 c5 c5 0 rppd w=1.0u l=2u b=0

Vr6 r6 0 dc 1m
Xr6 r6 0 0 rppd w=1.0u l=5u b=0
Vc6 c6 0 dc 0 ac 1
Xc6 c6 c6 0 rppd w=1.0u l=5u b=0

Vr7 r7 0 dc 1m
Xr7 r7 0 0 rppd w=1.0u l=10u b=0
Vc7 c7 0 dc 0 ac 1
Xc7 c7 c7 0 rppd w=1.0u l=10u b=0

Vr8 r8 0 dc 1m
Xr8 r8 0 0 rppd w=1.0u l=20u b=0
Vc8 c8 0 dc 0 ac 1
Xc8 c8 c8 0 rppd w=1.0u l=20u b=0

Vr9 r9 0 dc 1m
Xr9 r9 0 0 rppd w=1.0u l=50u b=0
Vc9 c9 0 dc 0 ac 1
Xc9 c9 c9 0 rppd w=1.0u l=50u b=0

.control
compose widths values 0.5 0.5 0.5 0.5 0.5 1.0 1.0 1.0 1.0 1.0
compose lengths values 2 5 10 20 50 2 5 10 20 50
let omega = 2*pi*1e6

op
set dcplot = $curplot
ac lin 1 1e6 1e6
set lfplot = $curplot

foreach n 0 1 2 3 4 5 6 7 8 9
  let width = widths[$n]
  let length = lengths[$n]
  setplot $dcplot
  let r = 1e-3/(-i(vr$n))
  set dc = "$&r"
  setplot $lfplot
  let cbody = imag(-i(vc$n))/omega
  echo "row $&width $&length $dc $&cbody"
end
.endc

.end
