npn13G2 against nx, vbe and vce: DC currents, gm at 1 kHz and the y-parameters at 3.6 GHz
* @corner

* bias, shared by every island
Vbe base 0 dc 0.6
Vce coll 0 dc 0.3

* one island per nx: "i" driven at the base, "o" driven at the collector
Vbi1 bi1 base dc 0 ac 1
Vci1 ci1 coll dc 0
Xi1 ci1 bi1 0 0 npn13G2 Nx=1
Vbo1 bo1 base dc 0
Vco1 co1 coll dc 0 ac 1
Xo1 co1 bo1 0 0 npn13G2 Nx=1

Vbi2 bi2 base dc 0 ac 1
Vci2 ci2 coll dc 0
Xi2 ci2 bi2 0 0 npn13G2 Nx=2
Vbo2 bo2 base dc 0
Vco2 co2 coll dc 0 ac 1
Xo2 co2 bo2 0 0 npn13G2 Nx=2

Vbi3 bi3 base dc 0 ac 1
Vci3 ci3 coll dc 0
Xi3 ci3 bi3 0 0 npn13G2 Nx=3
Vbo3 bo3 base dc 0
Vco3 co3 coll dc 0 ac 1
Xo3 co3 bo3 0 0 npn13G2 Nx=3

Vbi4 bi4 base dc 0 ac 1
Vci4 ci4 coll dc 0
Xi4 ci4 bi4 0 0 npn13G2 Nx=4
Vbo4 bo4 base dc 0
Vco4 co4 coll dc 0 ac 1
Xo4 co4 bo4 0 0 npn13G2 Nx=4

Vbi5 bi5 base dc 0 ac 1
Vci5 ci5 coll dc 0
Xi5 ci5 bi5 0 0 npn13G2 Nx=5
Vbo5 bo5 base dc 0
Vco5 co5 coll dc 0 ac 1
Xo5 co5 bo5 0 0 npn13G2 Nx=5

Vbi6 bi6 base dc 0 ac 1
Vci6 ci6 coll dc 0
Xi6 ci6 bi6 0 0 npn13G2 Nx=6
Vbo6 bo6 base dc 0
Vco6 co6 coll dc 0 ac 1
Xo6 co6 bo6 0 0 npn13G2 Nx=6

Vbi7 bi7 base dc 0 ac 1
Vci7 ci7 coll dc 0
Xi7 ci7 bi7 0 0 npn13G2 Nx=7
Vbo7 bo7 base dc 0
Vco7 co7 coll dc 0 ac 1
Xo7 co7 bo7 0 0 npn13G2 Nx=7

Vbi8 bi8 base dc 0 ac 1
Vci8 ci8 coll dc 0
Xi8 ci8 bi8 0 0 npn13G2 Nx=8
Vbo8 bo8 base dc 0
Vco8 co8 coll dc 0 ac 1
Xo8 co8 bo8 0 0 npn13G2 Nx=8

* Every thermal node starts at no temperature rise. At 125 C the first Newton step
* otherwise sends a NaN into the self-heating network and some points fail.
.nodeset v(xi1.t)=0 v(xo1.t)=0 v(xi2.t)=0 v(xo2.t)=0 v(xi3.t)=0 v(xo3.t)=0 v(xi4.t)=0 v(xo4.t)=0
+ v(xi5.t)=0 v(xo5.t)=0 v(xi6.t)=0 v(xo6.t)=0 v(xi7.t)=0 v(xo7.t)=0 v(xi8.t)=0 v(xo8.t)=0

.control
let omega = 2*pi*3.6e9
foreach vce 0.3 0.7 1.1 1.5
  alter vce dc = $vce
  let step = 0
  while step < 21
    let vbe = 0.6 + step*0.025
    alter vbe dc = vbe

    op
    set dcplot = $curplot
    ac lin 1 1e3 1e3
    set lfplot = $curplot
    ac lin 1 3.6e9 3.6e9
    set rfplot = $curplot

    foreach nx 1 2 3 4 5 6 7 8
      setplot $dcplot
      let ic = -i(vci$nx)
      let ib = -i(vbi$nx)
      set dc = "$&ic $&ib"
      setplot $lfplot
      let gm = real(-i(vci$nx))
      set lf = "$&gm"
      setplot $rfplot
      let y11 = -i(vbi$nx)
      let y12 = -i(vbo$nx)
      let y22 = -i(vco$nx)
      let gin = real(y11)
      let cin = imag(y11)/omega
      let cmu = -imag(y12)/omega
      let gout = real(y22)
      let cout = imag(y22)/omega
      echo "row $nx $&vbe $vce $dc $lf $&gin $&cin $&cmu $&gout $&cout"
    end

    destroy all
    let step = step + 1
  end
end
.endc

.end
