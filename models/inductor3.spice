* inductor3, luncoil's own model of its centre-tapped coil, written by luncoil model
* Needs the global parameters coil_rsh_tm2 and coil_rsh_tm1 (ohm per square at
* 27 C) and the shipped coil's card (card_*). l0 is the inductance from LA to LB
* at low frequency, which luncoil sums over the coil's path and writes on every
* instance. l0, the loss and the shunt part end at the IND edge; the leads from
* there to the cell's pins are not in the model. The loss follows .temp from 27 C,
* and f0 is the frequency of the skin, crowding and band factors.
.subckt inductor3 LA LC LB B w=10u s=2u d=106u nr_r=2 l0=0 shunt=1 f0=3.6g

* sizes in um
.param wu = {w*1e6}
.param su = {s*1e6}
.param du = {d*1e6}
.param n = {nr_r}
.param pitch = {wu + su}
.param r = {du/2 + (n - 1)*su + n*wu}
.param a0 = {r - wu/2}
.param ainner = {a0 - (n - 1)*pitch}
.param centres = {n*a0 - pitch*n*(n - 1)/2}
.param kfit = {0.51168 + 0.08428*(floor(n/2)*2 == n) + 0.0727*n + -0.988*pitch/r + -0.07151*sqrt(su/wu)}
.param card = {abs(w - card_w) < 1e-9 && abs(s - card_s) < 1e-9 && abs(d - card_d) < 1e-9 && abs(nr_r - card_nr) < 0.5}

* path from LA to LB in um
.param end = {wu/sqrt(2) + su*(sqrt(2) - 0.5)}
.param diag = {(sqrt(2) - 1)*pitch}
.param lc = {n < 3 ? pitch : max(pitch, end + 1.5*wu + 1.64)}
.param tm2len = {6.627416997969521*centres - 2*lc + (n - 1)*(diag - 2*end - wu)}
.param tm1len = {(n - 1)*(2*end + wu + diag) + 2*(r + 2 - ainner)}
.param taplen = {wu/2 + 2}
.param across = {max(1, floor((wu - 1 + 1.06)/(0.9 + 1.06)))}
.param rvias = {2*n*1.1/(across*across)}

* loss at f0: each metal's sheet resistance at .temp, the skin effect of a
* strip alone and the crowding by the neighbouring windings
.param rsh2 = {coil_rsh_tm2*(1 + 0.0038*(temper - 27))}
.param rsh1 = {coil_rsh_tm1*(1 + 0.0037*(temper - 27))}
.param z2 = {3.141592653589793*f0*1.2566370614359173e-6*wu*1e-6/rsh2}
.param skin2 = {1 + pwr(z2, 2)/(337.186 + 5.99972*pwr(z2, 1.38937)*pwr(wu/3, 0.396707))}
.param z1 = {3.141592653589793*f0*1.2566370614359173e-6*wu*1e-6/rsh1}
.param skin1 = {1 + pwr(z1, 2)/(337.186 + 5.99972*pwr(z1, 1.38937)*pwr(wu/2, 0.396707))}
.param xcrowd = {f0*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*rsh2*(wu + su))}
.param crowd = {1 + 0.112944*pwr(n - 1, 1.23797)*pwr(wu/r, 0.888725)*pwr(xcrowd, 2)/(1 + 0.0682754*pwr(xcrowd, 2))}
.param xband = {f0*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*coil_rsh_tm2*(wu + su))}
.param band = {1 - 0.00872156*pwr(wu/pitch, -0.448839)*pwr(wu/du, 0.680176)*pwr(n, 0.250403)*pwr(xband, 2)/(1 + 0.0394534*pwr(xband, 2))}

* The shipped coil's card holds Rs and L of the filament solve at the typical
* corner at three frequencies. Their ratio to the model's there, taken linearly
* between them and held beyond, scales the model at every corner.
.param z2t1 = {3.141592653589793*card_f1*1.2566370614359173e-6*wu*1e-6/11e-3}
.param skin2t1 = {1 + pwr(z2t1, 2)/(337.186 + 5.99972*pwr(z2t1, 1.38937)*pwr(wu/3, 0.396707))}
.param z1t1 = {3.141592653589793*card_f1*1.2566370614359173e-6*wu*1e-6/18e-3}
.param skin1t1 = {1 + pwr(z1t1, 2)/(337.186 + 5.99972*pwr(z1t1, 1.38937)*pwr(wu/2, 0.396707))}
.param xcrowdt1 = {card_f1*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*11e-3*(wu + su))}
.param crowdt1 = {1 + 0.112944*pwr(n - 1, 1.23797)*pwr(wu/r, 0.888725)*pwr(xcrowdt1, 2)/(1 + 0.0682754*pwr(xcrowdt1, 2))}
.param xbandt1 = {card_f1*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*11e-3*(wu + su))}
.param bandt1 = {1 - 0.00872156*pwr(wu/pitch, -0.448839)*pwr(wu/du, 0.680176)*pwr(n, 0.250403)*pwr(xbandt1, 2)/(1 + 0.0394534*pwr(xbandt1, 2))}
.param z2t2 = {3.141592653589793*card_f2*1.2566370614359173e-6*wu*1e-6/11e-3}
.param skin2t2 = {1 + pwr(z2t2, 2)/(337.186 + 5.99972*pwr(z2t2, 1.38937)*pwr(wu/3, 0.396707))}
.param z1t2 = {3.141592653589793*card_f2*1.2566370614359173e-6*wu*1e-6/18e-3}
.param skin1t2 = {1 + pwr(z1t2, 2)/(337.186 + 5.99972*pwr(z1t2, 1.38937)*pwr(wu/2, 0.396707))}
.param xcrowdt2 = {card_f2*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*11e-3*(wu + su))}
.param crowdt2 = {1 + 0.112944*pwr(n - 1, 1.23797)*pwr(wu/r, 0.888725)*pwr(xcrowdt2, 2)/(1 + 0.0682754*pwr(xcrowdt2, 2))}
.param xbandt2 = {card_f2*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*11e-3*(wu + su))}
.param bandt2 = {1 - 0.00872156*pwr(wu/pitch, -0.448839)*pwr(wu/du, 0.680176)*pwr(n, 0.250403)*pwr(xbandt2, 2)/(1 + 0.0394534*pwr(xbandt2, 2))}
.param z2t3 = {3.141592653589793*card_f3*1.2566370614359173e-6*wu*1e-6/11e-3}
.param skin2t3 = {1 + pwr(z2t3, 2)/(337.186 + 5.99972*pwr(z2t3, 1.38937)*pwr(wu/3, 0.396707))}
.param z1t3 = {3.141592653589793*card_f3*1.2566370614359173e-6*wu*1e-6/18e-3}
.param skin1t3 = {1 + pwr(z1t3, 2)/(337.186 + 5.99972*pwr(z1t3, 1.38937)*pwr(wu/2, 0.396707))}
.param xcrowdt3 = {card_f3*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*11e-3*(wu + su))}
.param crowdt3 = {1 + 0.112944*pwr(n - 1, 1.23797)*pwr(wu/r, 0.888725)*pwr(xcrowdt3, 2)/(1 + 0.0682754*pwr(xcrowdt3, 2))}
.param xbandt3 = {card_f3*2*3.141592653589793*1.2566370614359173e-6*wu*wu*1e-6/(3.1*11e-3*(wu + su))}
.param bandt3 = {1 - 0.00872156*pwr(wu/pitch, -0.448839)*pwr(wu/du, 0.680176)*pwr(n, 0.250403)*pwr(xbandt3, 2)/(1 + 0.0394534*pwr(xbandt3, 2))}
.param ratio1 = {card_rs1/((11e-3*tm2len*skin2t1 + 18e-3*tm1len*skin1t1)*crowdt1/wu + rvias)}
.param ratio2 = {card_rs2/((11e-3*tm2len*skin2t2 + 18e-3*tm1len*skin1t2)*crowdt2/wu + rvias)}
.param ratio3 = {card_rs3/((11e-3*tm2len*skin2t3 + 18e-3*tm1len*skin1t3)*crowdt3/wu + rvias)}
.param fc = {min(max(f0, card_f1), card_f3)}
.param scale = {card ? (fc < card_f2 ? ratio1 + (ratio2 - ratio1)*(fc - card_f1)/(card_f2 - card_f1) : ratio2 + (ratio3 - ratio2)*(fc - card_f2)/(card_f3 - card_f2)) : 1}

* inductance at f0: l0, or the card's filament L1, L2 and k, times the band
* factor, and for the card scaled to the solve's L at the card's frequencies as Rs is
.param cardl = {card_l1 + card_l2 + 2*card_k*sqrt(card_l1*card_l2)}
.param lratio1 = {card_ls1/(cardl*bandt1)}
.param lratio2 = {card_ls2/(cardl*bandt2)}
.param lratio3 = {card_ls3/(cardl*bandt3)}
.param lscale = {fc < card_f2 ? lratio1 + (lratio2 - lratio1)*(fc - card_f1)/(card_f2 - card_f1) : lratio2 + (lratio3 - lratio2)*(fc - card_f2)/(card_f3 - card_f2)}
.param l1 = {card ? card_l1*lscale*band : l0*band/(2*(1 + kfit))}
.param l2 = {card ? card_l2*lscale*band : l1}
.param kk = {card ? card_k : kfit}

* shunt part: metal area, fringe, crossings and the substrate under the metal
.param area2 = {(tm2len + taplen)*wu}
.param area1 = {tm1len*wu - 2*(n - 1)*wu*wu - 2*((n - 1)*wu*wu + wu*wu/2)}
.param edges = {6.627416997969521*(r + du/2)}
.param facing = {6.627416997969521*((n - 1)*(2*a0 - wu - su) - pitch*(n - 1)*(n - 2))}
.param cox = {3.630217003248e-11*1e-6*(1.15*(area2/11.23 + area1/6.43) + 1.044394673782585*(edges + facing*su/(su + 11.23)) + 1.0802738385548298*2*area1/wu)}
.param cross0 = {n > 1 ? pwr(1 - ((n - 1)*a0 - pitch*(n*(n - 1) - 0*1)/2)/centres, 2) : 0}
.param cross1 = {n > 2 ? pwr(1 - ((n - 2)*a0 - pitch*(n*(n - 1) - 1*2)/2)/centres, 2) : 0}
.param cross2 = {n > 3 ? pwr(1 - ((n - 3)*a0 - pitch*(n*(n - 1) - 2*3)/2)/centres, 2) : 0}
.param cross3 = {n > 4 ? pwr(1 - ((n - 4)*a0 - pitch*(n*(n - 1) - 3*4)/2)/centres, 2) : 0}
.param side0 = {n > 1 ? (6.627416997969521*(a0 - 0*pitch - pitch/2))*(pwr((1*a0 - pitch*0)/centres, 2) + pwr((1*a0 - pitch*0 - pitch/2)/centres, 2))/2 : 0}
.param side1 = {n > 2 ? (6.627416997969521*(a0 - 1*pitch - pitch/2))*(pwr((2*a0 - pitch*1)/centres, 2) + pwr((2*a0 - pitch*1 - pitch/2)/centres, 2))/2 : 0}
.param side2 = {n > 3 ? (6.627416997969521*(a0 - 2*pitch - pitch/2))*(pwr((3*a0 - pitch*3)/centres, 2) + pwr((3*a0 - pitch*3 - pitch/2)/centres, 2))/2 : 0}
.param side3 = {n > 4 ? (6.627416997969521*(a0 - 3*pitch - pitch/2))*(pwr((4*a0 - pitch*6)/centres, 2) + pwr((4*a0 - pitch*6 - pitch/2)/centres, 2))/2 : 0}

* side capacitance per um of run over oxide in place of the silicon: two windings
* alone (K(k')/K(k)) and an inner gap of a row (K(k)/K(k')), by Hilberg's forms
.param kpair = {su/(su + 2*(wu + 1.25122*3))}
.param qpair = {pwr(1 - kpair*kpair, 0.25)}
.param rpair = {kpair <= sqrt(0.5) ? ln(2*(1 + qpair)/(1 - qpair))/3.141592653589793 : 3.141592653589793/ln(2*(1 + sqrt(kpair))/(1 - sqrt(kpair)))}
.param kinner = {sin(3.141592653589793*(wu + 0.69059*3)/(2*(wu + 0.69059*3 + su)))}
.param qinner = {pwr(1 - kinner*kinner, 0.25)}
.param rinner = {kinner <= sqrt(0.5) ? 3.141592653589793/ln(2*(1 + qinner)/(1 - qinner)) : ln(2*(1 + sqrt(kinner))/(1 - sqrt(kinner)))/3.141592653589793}
.param cpair = {4.76208*3/su + (3.01363 + -0.0877596*ln(su/3))*rpair}
.param cinner = {4.52103*3/su + (3.19626 + -0.151602*ln(su/3))*rinner}
.param cside = {8.8541878128e-12*1e-6*(cinner + (cpair - cinner)/max(n - 1, 1))}

* each lead at the full half swing among windings that average the tap's, a pitch away
.param leads = {2*(r + 2 - ainner)*0.25*2*3.141592653589793*3.630217003248e-11*1e-6/ln(4*pitch/(wu + 3))}
.param cp = {1.2965060725885716e-11*wu*wu*1e-6*(cross0 + cross1 + cross2 + cross3 + 0.5*(n - 1)) + cside*(side0 + side1 + side2 + side3) + leads}
.param radius = {sqrt((area2 + area1)/3.141592653589793)*1e-6}
.param rsub = {0.5/(4*radius)}
.param csub = {1.0536483497232001e-10*4*radius}

* the ends' share: what the opposite-half neighbours leave of the field in the
* silicon, through a short lateral path; LC takes the rest
.param coxe = {min(3.630217003248e-11*1e-6*0.5436*6.627416997969521*centres*pwr(wu/11.23, 4/3)*exp(su/11.23)/(n + 2)*r*r/(r*r + pwr(1.5*11.23, 2)), cox/4)}
.param re = {8.884e-11*sqrt(pitch/11.23)/coxe}
.param ce = {1.0536483497232001e-10*0.5/re}
.param share = {coxe/cox}

* series branch, the halves coupled with their dots at LA and at the centre
L1 LA 1 {l1}
R1 1 2 {scale*coil_rsh_tm2*tm2len/wu/2*skin2*crowd} tc1=0.0038
R2 2 3 {scale*coil_rsh_tm1*tm1len/wu/2*skin1*crowd} tc1=0.0037
R3 3 c {scale*rvias/2}
L2 4 LB {l2}
R4 c 5 {scale*coil_rsh_tm2*tm2len/wu/2*skin2*crowd} tc1=0.0038
R5 5 6 {scale*coil_rsh_tm1*tm1len/wu/2*skin1*crowd} tc1=0.0037
R6 6 4 {scale*rvias/2}
K1 L1 L2 {kk}
R7 c LC {coil_rsh_tm2*taplen/wu*skin2} tc1=0.0038

* shunt branch, dropped with shunt=0
C1 LA LB {shunt*cp}
C2 LA 7 {shunt*coxe}
R8 7 B {re}
C3 7 B {shunt*ce}
C4 LC 8 {shunt*cox*(1 - 2*share)}
R9 8 B {rsub/(1 - 2*share)}
C5 8 B {shunt*csub*(1 - 2*share)}
C6 LB 9 {shunt*coxe}
R10 9 B {re}
C7 9 B {shunt*ce}
.ends inductor3
