sg13_lv_pmos as a varactor per um of width against l and v_gw: C at 1 MHz, C and G at 3.6 GHz
* @corner

* gate bias against the well node, which is source, drain and bulk tied at 0
Vgw gate 0 dc 0

* one island per length, w = 20 um and ng = 10, driven at the gate
Vg0 g0 gate dc 0 ac 1
X0 0 g0 0 0 sg13_lv_pmos w=20u l=0.25u ng=10

Vg1 g1 gate dc 0 ac 1
X1 0 g1 0 0 sg13_lv_pmos w=20u l=0.5u ng=10

Vg2 g2 gate dc 0 ac 1
X2 0 g2 0 0 sg13_lv_pmos w=20u l=1.0u ng=10

.control
compose lengths values 0.25 0.5 1.0
let width = 20
let omega_lf = 2*pi*1e6
let omega_rf = 2*pi*3.6e9
let step = 0
while step < 49
  let vgw = (step - 24)*0.05
  alter vgw dc = vgw

  ac lin 1 1e6 1e6
  set lfplot = $curplot
  ac lin 1 3.6e9 3.6e9
  set rfplot = $curplot

  foreach n 0 1 2
    let length = lengths[$n]
    setplot $lfplot
    let clf = imag(-i(vg$n))/omega_lf/width
    set lf = "$&clf"
    setplot $rfplot
    let crf = imag(-i(vg$n))/omega_rf/width
    let grf = real(-i(vg$n))/width
    echo "row $&length $&vgw $lf $&crf $&grf"
  end

  destroy all
  let step = step + 1
end
.endc

.end
