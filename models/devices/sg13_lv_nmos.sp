sg13_lv_nmos per um of width against l, vgs and vds: drain current, gm and gds at 1 kHz, c_gg and c_dd at 1 MHz
* @corner

* bias, shared by every island
Vgs gate 0 dc 0
Vds drain 0 dc 0.025

* one island per length, w = 10 um and ng = 4: "g" driven at the gate, "d" driven at the drain
Vgg0 gg0 gate dc 0 ac 1
Vdg0 dg0 drain dc 0
Xg0 dg0 gg0 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Vgd0 gd0 gate dc 0
Vdd0 dd0 drain dc 0 ac 1
Xd0 dd0 gd0 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

Vgg1 gg1 gate dc 0 ac 1
Vdg1 dg1 drain dc 0
Xg1 dg1 gg1 0 0 sg13_lv_nmos w=10u l=0.25u ng=4
Vgd1 gd1 gate dc 0
Vdd1 dd1 drain dc 0 ac 1
Xd1 dd1 gd1 0 0 sg13_lv_nmos w=10u l=0.25u ng=4

.control
compose lengths values 0.13 0.25
let width = 10
let omega = 2*pi*1e6
foreach vds 0.025 0.05 0.1 0.2 0.3 0.5 0.8 1.32
  alter vds dc = $vds
  let step = 0
  while step < 27
    let vgs = step*0.05
    alter vgs dc = vgs

    op
    set dcplot = $curplot
    ac lin 1 1e3 1e3
    set lfplot = $curplot
    ac lin 1 1e6 1e6
    set mfplot = $curplot

    foreach n 0 1
      let length = lengths[$n]
      setplot $dcplot
      let id = -i(vdg$n)/width
      set dc = "$&id"
      setplot $lfplot
      let gm = real(-i(vdg$n))/width
      let gds = real(-i(vdd$n))/width
      set lf = "$&gm $&gds"
      setplot $mfplot
      let cgg = imag(-i(vgg$n))/omega/width
      let cdd = imag(-i(vdd$n))/omega/width
      echo "row $&length $&vgs $vds $dc $lf $&cgg $&cdd"
    end

    destroy all
    let step = step + 1
  end
end
.endc

.end
