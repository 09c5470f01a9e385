The coil model
==============

The kit has no inductor model and no field solver is installed here, so the
model of the coil is luncoil's own. It is the lumped network of Figure 4 of
"CYCLONE: Automated Design and Layout of RF LC-Oscillators" (section 4) on each
half of the centre-tapped coil, with the two halves coupled. ``luncoil model``
writes it as the subcircuit ``inductor3`` in ``models/inductor3.spice``, with the
pins ``LA LC LB B`` and the parameters ``w s d nr_r`` that the kit's LVS deck
reads, so the schematic instance, the deck's device and the simulated model are
one element. The same equations are in ``src/coil/model.rs`` for the sizing
loop, and a test holds the two to each other on every test coil.

The network
-----------

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Element
     - Between
     - Value
   * - L1, L2
     - LA and LB to the centre
     - each half's self inductance
   * - K1
     - L1, L2
     - coupling k, dotted so that current from LA to LB adds the mutual
       inductance
   * - R1 to R6
     - in series with L1 and L2
     - half of the TopMetal2, TopMetal1 and TopVia2 resistance each, TopMetal
       with TC1
   * - R7
     - centre to LC
     - the centre tap inside IND
   * - C1 (Cp)
     - LA to LB
     - crossings, the leads and the side capacitance of neighbouring
       windings, with oxide in place of the silicon
   * - C2, C6
     - LA, LB to an inner node
     - the ends' share of Cox, which the opposite halves' fields leave them
   * - R8, R10, C3, C7
     - each end's inner node to B
     - the short lateral path in the silicon between opposite halves
   * - C4, R9, C5
     - LC to an inner node, and on to B
     - the rest of Cox, with the substrate under a disc of the metal's area

With ``shunt=0`` the instance drops C1 to C7, which the coil's own extraction
then writes as elements (below). ``f0`` (default 3.6 GHz) is the frequency of
the skin-effect, crowding and band factors. ``l0`` is the inductance from LA to
LB at low frequency, which ``luncoil draw`` writes on every instance (see
Inductance). l0, the series loss and the shunt part end at the IND edge. The
leads from there to the cell's pins are in neither the schematic nor the coil's
extraction, so a bench adds them as wiring. The model reads the corner parameters ``coil_rsh_tm2``
and ``coil_rsh_tm1`` and the shipped coil's card, so a deck that includes the
model must include ``models/coil_card.spice`` and define both parameters.

Inductance
----------

luncoil sums the inductance over the centre line of the current path from LA to
LB (Greenhouse's method). The path is built from the four sizes alone: each ring
is an octagon of apothem R - w/2 - k (w + s) that runs clockwise, each crossing
replaces the middle pitch of its flat on both rings by an X of two 45 degree jogs,
the innermost ring opens between the leads, and the two leads run on to the IND
edge. Every piece is a strip of the TopMetal2 section. Its self inductance is
Grover's, parallel pieces take the closed form of parallel filaments (collinear
pieces at the geometric mean distance of the section), pieces at 45 degrees take
Grover's closed form for filaments in one plane inclined to each other
("Inductance Calculations"), and crossed pieces add nothing. A 5-turn coil has
59 pieces and sums in about 0.2 ms. Tests hold the closed forms to the textbook
formula of parallel filaments and to a numeric integral of inclined ones.

The sum runs 0.4% below to 5.5% above the impedance solve at 0 Hz (on bab23ed),
highest on the smallest coils, whose short pieces the strip formula overstates. luncoil
multiplies it by a correction fitted to the solves at 0 Hz of all 27 coils, and
takes the coupling from a second fit to the filament sums. With R the outer
radius in um and A the sum of the rings' apothems::

    L_total = L_path exp(0.00564 + 0.01997 (w / (w + s))^2 - 0.97863 / R - 0.13743 w n / A)
    k = 0.51168 + 0.08428 [n even] + 0.07270 n - 0.98800 (w + s)/R - 0.07151 sqrt(s/w)
    L1 = L2 = L_total / (2 (1 + k))

The fit is made by
``python3 verify/fit_model.py tests/cases/filament_sums.csv tests/cases/filament_impedance.csv``
(least squares, which runs ``luncoil values`` for the path sum of each coil). On
bab23ed the corrected sum lies within 0.22% of every solve at 0 Hz and within
0.73% of every filament sum, and k within 0.029 of the sums. The
test ``corrected_path_sum_holds_within_3_percent_of_every_filament_sum`` holds 3%
and 0.03. The sums call for the term in even turns: at like sizes, four turns
couple more than three or five.

The SPICE model can't sum a path, so ``luncoil draw`` writes the corrected sum of
each coil's sizes on its ``inductor3`` instance as ``l0`` (in the schematic and in
the coil's own extraction), and ``inductor3`` takes it from there. A test holds
``l0`` and the SPICE L1, L2 and k to the Rust model on every coil. The kit's LVS
deck does not compare ``l0``.

The current-sheet expression that the model used before (Mohan, Hershenson, Boyd
and Lee, "Simple accurate expressions for planar spiral inductances") ran 4.6%
below to 12.7% above the filament sums, and once the test coils reached the
corners of the drawable space no correction of up to six terms held it within
3.9% of them.

Neighbouring windings belong to opposite halves, so the halves interleave and k
is 0.41 to 0.78. The common-mode resonance then lies near
sqrt((1 + k)/(1 - k)) times the differential one, about twice it at k = 0.6.
With 1 pF from each end of the shipped coil to ground and LC grounded, the
model at its default f0 of 3.6 GHz resonates at 8.05 GHz differentially and at
15.05 GHz in common mode, as worked by hand from the card's L1, L2 and k scaled
to the solve's L at 3.6 GHz (a test in ``tests/model.rs``).

L in the band
~~~~~~~~~~~~~

The solve's L falls with frequency as the current moves to the track edges, by
up to 5.9% at 3.6 GHz (coil_t2w30s2r198) and by 3.6% on the shipped coil (design
review R26). The model multiplies L1 and L2 by a band factor at its ``f0``::

    B = 1 - 0.00872156 (w / (w + s))^-0.448839 (w / d)^0.680176 n^0.250403 x^2 / (1 + 0.0394534 x^2)

with x = f / f_crit, the crowding ratio of the series loss, at the corner's
TopMetal2 sheet resistance at 27 C. The fit is the same command's, to the
solve's L at 3.15 GHz, 3.6 GHz and 4.05 GHz over its L at 0 Hz. The band factor
does not follow temperature, because ngspice drops an inductor whose value
reaches ``temper`` through a ``.param`` (seen with ngspice 45), and the Rust model
does the same so that the two agree.

The test ``inductance_holds_within_1_percent_of_every_solve_in_the_band`` holds
the model's L within 1% of the solve at the three frequencies on all 27 coils,
and the fault ``band_dropped``, which drops the factor, fails it. On bab23ed
the worst band error is -0.42% (coil_t4w15s3r198 at 4.05 GHz, ``cargo test
--release --test loss -- --nocapture inductance_holds``), and the table of every
coil under The loss of every coil gives each.

Filament grid of the inductance proof
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``verify/neumann.py`` now takes filaments about 1.5 um wide, two through the
metal, where it took six across every track before. Six across a 2 um track
makes filaments 0.33 um wide and 1.5 um tall, and the sum then overstated L by
2.6% on coil_t2w2s2r20p01 (0.1909 nH against 0.1865 nH with square filaments and
the solve's 0.1860 nH). With the new grid the sums and the solves at 0 Hz agree
within 0.7% on every coil.

The shipped coil's card
~~~~~~~~~~~~~~~~~~~~~~~

The core benches must not use the model's fit for the shipped coil (second
review, case 2). ``make reference`` runs the filament sum over the shipped coil's
own GDS and writes ``models/coil_card.spice``, with its L1, L2 and k and the
sizes that ``luncoil sizes --card`` gives it. ``inductor3`` takes L1, L2 and k
from the card whenever its own ``w s d nr_r`` equal the card's, and from ``l0``
and the fit otherwise. A ``[[rebuilt]]`` entry holds the committed card equal to
a fresh build, and a test checks that a coil one grid step away uses ``l0``.
The card holds L1 = 0.26186 nH, L2 = 0.26245 nH and k = 0.5547 (0.8152 nH from
LA to LB, ``make views`` on bab23ed).

The card also carries the solve's Rs and L from LA to LB at 3.15 GHz, 3.6 GHz
and 4.05 GHz at the typical corner (``card_rs1`` to ``card_rs3`` and
``card_ls1`` to ``card_ls3``, 0.78392 nH, 0.78162 nH and 0.77965 nH), written by
``verify/impedance.py --whole --card``. For the shipped sizes ``inductor3``
scales L1 and L2 by the ratio of the card's L to the model's own L there, taken
linearly between the three frequencies and held beyond them, as it does Rs
(see Series loss), so every core bench sees the solve's L at the typical corner
and the band factor's corner scaling elsewhere.

Series loss
-----------

The resistance from LA to LB starts from the squares of TopMetal2 and TopMetal1
along the current path, times the corner's sheet resistance, and one TopVia2
array at each change of metal (2n arrays of c x c vias, with c as many as fit in
the width at TV2.a, TV2.b and the 0.5 um enclosure). The path runs along each
ring's centre line, is cut at each crossing flat where the two bridges join the
rings, and leaves each metal at the centre of its via array, so the dead ends
beyond the via centres carry nothing. The TopMetal1 leads count from the
innermost ring to the IND edge.

At the oscillation frequency two effects raise the metal's part of it. The first
is the skin effect of each strip as if it were alone, which in a strip much
wider than thick also pushes the current to its edges. The second is current
crowding, where the field of the neighbouring windings drives eddy currents
across the width. Both are fitted to the filament impedance solve (below)::

    Rs = R_vias + (R_TM2 F(w, t2, Rsh2) + R_TM1 F(w, t1, Rsh1)) (1 + C)

    F = 1 + z^2 / (337.186 + 5.99972 z^1.38937 (w / t)^0.396707),  z = pi f mu0 w / Rsh
    C = 0.112944 (n - 1)^1.23797 (w / R)^0.888725 x^2 / (1 + 0.0682754 x^2),  x = f / f_crit
    f_crit = 3.1 Rsh2 (w + s) / (2 pi mu0 w^2)

z is w t / delta^2, the strip's section over the square of the skin depth, and
f_crit is the onset of crowding of Kuhn and Ibrahim ("Analysis of current crowding
effects in multiturn spiral inductors"). At low frequency F - 1 grows as z^2/337,
against z^2/474 for a round wire of the same section, and C as x^2, and C
saturates once x is well above 3. The constants come from
``python3 verify/fit_loss.py tests/cases/filament_impedance.csv tests/cases/bar_skin.csv``
(least squares on the relative error), whose output on bab23ed gives the
figures that follow. F is fitted to 264 solves of straight bars (2 um to 30 um
wide, both metals, 0.25 GHz to 10 GHz) and holds within 3.2% of each. C is then
fitted to the solves of all 27 coils at 0 Hz and at 11 frequencies from 0.5 GHz
to 8 GHz, and holds Rs within 8.4% of every one of them, and within 5.4% in the
band. On the 17 coils before the corners of the drawable space it held 4.6% and
2.4%, so the widest tracks are where the form of C fits least.
Half of Rs goes into each half-coil. The centre tap takes the skin factor alone,
because only common-mode current flows in it.

The loss follows the corner. The sheet resistances are the corner's
``coil_rsh_tm2`` and ``coil_rsh_tm1`` at 27 C, raised by TC1 to the
temperature, and the skin and crowding factors are taken at those raised values,
so a hot corner has a deeper skin and a later crowding onset as well as more
squares of resistance. In the SPICE the resistors carry TC1 and the factors read
``temper``. The eddy problem depends on Rsh / f alone, so the spread of the five
corners (5.6 to 19.9 mOhm/sq on TopMetal2 at temperature) looks like 2.0 GHz to
7.1 GHz at the typical corner, which the fit covers. The TopVia2 arrays have no
TC1 here.

The shipped coil's card carries Rs from LA to LB by the solve at 3.15 GHz,
3.6 GHz and 4.05 GHz at the typical corner (``card_f1`` to ``card_f3`` and
``card_rs1`` to ``card_rs3``). For the shipped sizes ``inductor3`` scales its
whole series resistance by the ratio of the card to the model's own typical Rs,
taken linearly between the three frequencies and held beyond them, so every core
bench sees the solve at the typical corner and the model's corner scaling
elsewhere. On the committed card that ratio is 1.0016 at all three frequencies
(``cargo test --release --test loss -- --nocapture`` on da52cdd).

The shunt part
--------------

Cox is the metal's area over the oxide to the silicon plus the fringe, from
Sakurai and Tamaru's expression for a line over a plane,
C / length = eps (1.15 w / h + 2.80 (t / h)^0.222). The area term covers the
TopMetal2 of the path and tap at h = 11.23 um and the TopMetal1 that no
TopMetal2 covers at h = 6.43 um. The fringe term counts in full on the coil's
outer and inner edges and on the exposed TopMetal1, and on the edges that face a
neighbouring winding it is reduced by s / (s + h).

Cp is the capacitance seen across LA and LB in the box with oxide in place of
the silicon. That box is the reference of the ends' branches below, so Cp and
the branches add up to the coil's whole differential capacitance (see The whole
differential capacitance, below). The TopMetal1 bridge of each crossing passes
under the TopMetal2 bridge (w by w over TILTM2), weighted by the square of the
potential difference of their places on the path. Each lead passes under n - 1
windings at about half the swing, and runs from the innermost ring to the IND
edge at the full half swing among windings whose potentials average the tap's.
To first order that is a strip in oxide whose return lies a pitch away,
2 pi eps_ox / ln(4 (w + s) / (w + t)) per length at (1/2)^2, for each lead.

The largest part is the side capacitance of neighbouring windings, because
neighbouring windings belong to opposite halves and differ by a third to two
thirds of the swing along their whole run. A side of the coil is a row of n
windings driven in turn. Each of its n - 2 inner gaps holds C_inner per length,
and the two outer windings add what two tracks alone hold beyond one inner gap,
C_pair - C_inner, which the model shares over the n - 1 gaps::

    C_side  = C_inner + (C_pair - C_inner) / (n - 1)
    C_pair  = eps0 (4.76208 t / s + (3.01363 - 0.0877596 ln(s / t)) K(k') / K(k)),  k = s / (s + 2 w'),             w' = w + 1.25122 t
    C_inner = eps0 (4.52103 t / s + (3.19626 - 0.151602 ln(s / t)) K(k) / K(k')),   k = sin(pi w' / (2 (w' + s))),  w' = w + 0.69059 t

The first terms are the walls. The second are the conformal maps of thin
coplanar strips, two alone and a row driven in turn, with a permittivity that
falls as the spacing carries the field out of the oxide over TopMetal2 into the
air, and w' widens the tracks by a share of their thickness. K(k) / K(k') takes
Hilberg's closed forms on either side of k = 1 / sqrt(2), which ``tests/cp.rs``
holds within 1e-5 of the elliptic integrals. ``verify/fit_side.py`` fits the
constants to the field solve of such tracks (see The side capacitance, below).

Rsub and Csub are those of a disc with the metal's area on a half-space of the
bulk, rho / (4 a) and 4 eps_si a, whose product is the bulk's dielectric
relaxation time. The 3.75 um epitaxial layer is thin against the disc's radius
and is left out.

In differential drive the ends see much less of the substrate than a quarter
of the metal each. Neighbouring windings belong to opposite halves, so their
fields largely cancel before they reach the silicon, and what is left flows
through a short lateral path between them. So LA and LB each take a branch of
their own, fitted to the substrate field solve below, and LC takes the rest of
Cox with the disc's Rsub and Csub scaled to it::

    Cox_end = 0.5436 eps_ox L (w / h)^(4/3) e^(s / h) / (n + 2) R^2 / (R^2 + (1.5 h)^2),  at most Cox / 4
    R_end = 88.84 ps sqrt((w + s) / h) / Cox_end
    C_end = eps_si rho / R_end
    LC: Cox (1 - 2 x), Rsub / (1 - 2 x), Csub (1 - 2 x),  x = Cox_end / Cox

with L the windings' length along their centre lines, h = 11.23 um the height of
TopMetal2 and R the outer radius. eps_ox L w / h is the windings' plate
capacitance to the silicon. The extra (w / h)^(1/3) and e^(s / h) say that a
winding keeps more of its field the wider it is and the wider its gap, against
the oxide's height. Inside the stack of windings the alternating potentials
cancel and only the innermost and outermost edges of each side escape, hence
1 / (n + 2), and on small coils the two halves also smooth each other out in the
silicon, hence the last factor. R_end C_end keeps the bulk's relaxation time, as
Rsub Csub does. The two constants come from
``python3 verify/fit_substrate.py tests/cases/substrate.csv`` (least squares on
ln G and ln C at 3.6 GHz over all 27 coils). The exponents, n + 2 and 1.5 h were
read off the table and are not fitted. The form has not been tried on any coil
outside the 27, and the total Cox, which signoff's extraction check reads, is
unchanged.

The substrate field solve
~~~~~~~~~~~~~~~~~~~~~~~~~

``verify/substrate.py`` reads the coil's GDS (numpy and gdstk, no luncoil code),
cuts the TopMetal2 and TopMetal1 inside IND into the cells of a 1 um grid, and
holds them as panels at the bottoms of their metals. Each cell takes the
potential of its place on the path from LA (+1/2) through the point where the
centre tap meets it (0) to LB (-1/2), along the inductive drop of the partial
inductances of one filament per strip. Dead ends and the tap keep the potential
of the point they leave. The stack is that of "SG13G2 Process Specification"
(section 1.1): oxide of 4.1 up to 1.5 um over TopMetal2, 0.4 um of nitride, air
to a grounded lid at 1 mm, and under the oxide 3.75 um of epitaxial layer at
20 Ohm cm and 750 um of bulk at 50 Ohm cm, with the backside grounded as in the
kit's EM set-up. A substrate tie ring 2 um wide lies 20 um outside the IND edge
at the silicon surface, at 0 V. The silicon is a lossy dielectric,
eps - j sigma / omega, and the problem is quasi-static. Each cosine mode of a
box with insulating walls 30 um past the tie is a 1D problem through the stack,
and the panel charges come from conjugate orthogonal gradients, which must
converge within 3000 iterations or the solve fails.

With V_i the panel potentials for 1 V across LA and LB and I_i their currents,
the differential admittance is Y_d = sum V_i I_i. G is its real part, and C the
imaginary part less that of the same box with oxide in place of the silicon and
no tie, over omega, that is the capacitance that the silicon adds. The model's
counterpart is half the admittance of its branch at LA, with Cp left out.

The tests check a plate over the whole box against the series of the oxide, the
epitaxial layer and the bulk (exact in 1D, to 1e-9, with the backside grounded
or floating, and telling a stack without the epitaxial layer apart), a disc of
8 um radius on a uniform 50 Ohm cm slab at 1 MHz against rho / (4 a) less the
grounded backside's image term (0.993 of it), the cosine transforms against the
dense matrix, and that a missing, garbled or markless GDS, a bad option or a
solve cut short fails.

.. list-table:: Grid of the substrate solve on the shipped coil at 3.6 GHz (``python3 verify/substrate.py build/gds/coil.gds --step N``, the solve as committed in bc760bb)
   :header-rows: 1

   * - Step, um
     - G, uS
     - C, fF
   * - 2
     - 8.190
     - 0.8914
   * - 1 (default)
     - 7.985
     - 0.8700
   * - 0.5
     - 8.078
     - 0.8787
   * - 0.25
     - 8.082
     - 0.8792

The default grid is 1.2% below the finest on the shipped coil, and on the 2 um
coils halving the step moves G by up to 3.5%.

.. list-table:: Assumptions of the solve, change of G and C against a tie 20 um out and a grounded backside, at 3.6 GHz (``python3 verify/substrate.py`` with ``--tie-distance``, ``--backside`` and ``--potential``, the solve as committed in bc760bb)
   :header-rows: 1

   * - Assumption
     - Shipped coil, %
     - coil_t2w2s20r198, %
     - coil_t2w29p99s2r198, %
   * - Tie 5 um outside IND
     - -1.9 / +3.1
     - +0.1 / +3.7
     - -1.0 / +2.9
   * - Tie 50 um outside IND
     - +0.1 / -1.0
     - -0.8 / -2.4
     - +0.1 / -1.2
   * - Backside floating
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - Potential linear in path length
     - -4.8 / -4.5
     - -2.6 / -2.5
     - -4.0 / -3.6

In differential drive the tie and the backside barely matter, because the
current flows between the halves. The common mode moves much more (its C about
16% on the shipped coil with the tie's distance). With one plane at each
metal's bottom, as in this table, the metal's thickness and tops are left out,
and vias and metal outside IND are left out always.

.. csv-table:: Differential substrate conductance and capacitance at 3.6 GHz, the quarter split before the mend and the mended network, against the solve (``cargo test --release --test substrate -- --nocapture`` on bc760bb, the solve from ``make reference``; before, the quarter split of the same Cox, Rsub and Csub)
   :header: "Coil", "G solve, uS", "G before, uS", "Ratio", "G mended, uS", "Ratio", "C solve, fF", "C before, fF", "Ratio", "C mended, fF", "Ratio"

   coil (shipped), 7.985, 28.85, 3.61, 8.200, 1.03, 0.8700, 2.32, 2.67, 0.8543, 0.98
   coil_t2w20r150, 41.900, 68.28, 1.63, 40.129, 0.96, 3.9050, 4.91, 1.26, 3.6406, 0.93
   coil_t2w20s2r198, 55.430, 84.89, 1.53, 55.355, 1.00, 5.1200, 5.87, 1.15, 5.0218, 0.98
   coil_t2w29p99s2r198, 90.100, 101.68, 1.13, 83.674, 0.93, 7.6170, 6.97, 0.91, 7.0476, 0.93
   coil_t2w2s20r198, 14.630, 33.08, 2.26, 13.411, 0.92, 1.5800, 2.02, 1.28, 1.2167, 0.77
   coil_t2w2s2r20p01, 0.143, 5.82, 40.67, 0.157, 1.10, 0.0199, 0.52, 25.86, 0.0223, 1.12
   coil_t2w4s8r100, 6.197, 27.34, 4.41, 6.054, 0.98, 0.6878, 1.91, 2.77, 0.6308, 0.92
   coil_t2w6r50, 2.460, 17.06, 6.94, 2.687, 1.09, 0.2908, 1.44, 4.95, 0.3111, 1.07
   coil_t3w10r120, 15.360, 51.34, 3.34, 16.304, 1.06, 1.5810, 3.77, 2.38, 1.6988, 1.07
   coil_t3w19p46s2r198, 58.500, 101.30, 1.73, 60.582, 1.04, 5.5950, 6.89, 1.23, 5.5252, 0.99
   coil_t3w2s2r31p47, 0.486, 9.88, 20.32, 0.389, 0.80, 0.0632, 0.81, 12.87, 0.0552, 0.87
   coil_t3w5s8r198, 17.580, 58.75, 3.34, 19.652, 1.12, 1.8950, 3.79, 2.00, 2.0080, 1.06
   coil_t3w6s6p02r100, 8.320, 38.16, 4.59, 9.650, 1.16, 0.9082, 2.71, 2.99, 1.0051, 1.11
   coil_t3w6s6r100, 8.297, 38.16, 4.60, 9.636, 1.16, 0.9059, 2.71, 3.00, 1.0040, 1.11
   coil_t4w15s3r198, 45.300, 104.85, 2.31, 52.319, 1.15, 4.4440, 7.01, 1.58, 4.9565, 1.12
   coil_t4w17p42s2r198, 54.330, 110.60, 2.04, 56.624, 1.04, 5.1980, 7.43, 1.43, 5.2756, 1.01
   coil_t4w2s20r129p2, 8.114, 34.02, 4.19, 9.065, 1.12, 0.9180, 2.08, 2.27, 0.8223, 0.90
   coil_t4w2s2r35p48, 0.552, 12.19, 22.09, 0.490, 0.89, 0.0684, 0.99, 14.43, 0.0695, 1.02
   coil_t4w3s6r160, 8.147, 47.30, 5.81, 7.510, 0.92, 0.8624, 3.04, 3.52, 0.8423, 0.98
   coil_t4w6r100, 7.120, 41.53, 5.83, 7.668, 1.08, 0.7444, 3.07, 4.13, 0.8877, 1.19
   coil_t5w15p74s2r198, 48.820, 117.12, 2.40, 51.807, 1.06, 4.7710, 7.81, 1.64, 4.9241, 1.03
   coil_t5w2s20r190, 13.810, 48.71, 3.53, 14.879, 1.08, 1.5760, 2.88, 1.83, 1.3499, 0.86
   coil_t5w2s2r39p48, 0.686, 14.52, 21.15, 0.581, 0.85, 0.0840, 1.15, 13.74, 0.0824, 0.98
   coil_t5w4r80, 3.564, 32.97, 9.25, 3.657, 1.03, 0.3901, 2.47, 6.32, 0.4592, 1.18
   r03_t3, 3.706, 25.68, 6.93, 3.065, 0.83, 0.4256, 1.75, 4.11, 0.3420, 0.80
   r04_t3, 15.150, 55.77, 3.68, 16.280, 1.07, 1.6340, 3.67, 2.25, 1.7193, 1.05
   r06_t5, 5.065, 41.57, 8.21, 4.483, 0.89, 0.5506, 2.67, 4.86, 0.5178, 0.94

The quarter split put G at 1.1 to 41 times the solve's and C at 0.9 to 26 times,
worst on the smallest coils and the tight-pitch ones. The mended network holds
G within 0.80 to 1.16 and C within 0.77 to 1.19 of the solve at 3.6 GHz on every
coil, and within 0.74 to 1.26 at 3.15 GHz and 4.05 GHz. The test
``differential_substrate_conductance_and_capacitance_hold_within_30_percent_of_the_solve``
holds 30% at 3.6 GHz, and the fault ``quarter_split``, which puts the old split
back at the ends, fails it.

The common mode is not mended. There the disc's Rsub is 2 to 4 times too high
against the solve, which puts the model's common-mode C at 0.28 to 0.71 of the
solve's and G at 0.43 to 1.85 of it, before and after the mend alike (within 23%
of each other). The core runs differentially, and the common mode's resonance
is set by L and k.

The side capacitance
~~~~~~~~~~~~~~~~~~~~

``verify/laplace.py``, the finite-difference solve that checks Cox, also
solves TopMetal2 tracks at +1/2 V and -1/2 V in turn, with oxide in place of the
silicon down to a grounded floor 200 um below the surface, as the ends'
branches take it. The capacitance of such a row is a quarter of twice the field
energy at +1 V and -1 V. Two tracks alone give C_pair, and half of what six
tracks hold beyond four gives C_inner, what each further gap adds inside a row.
Rows of an even count have no net charge, so the far floor draws the same
little on four tracks as on six.

On 10 um tracks 2 um apart the solve gives C_pair 0.13392 and
0.13205 fF/um and C_inner 0.11422 and 0.11238 fF/um at grids of
0.5 um and 0.25 um (``laplace.pair`` and ``laplace.inner`` of ``verify/laplace.py`` with the sources of af3733f), so the 0.5 um grid of the table reads
1.4% and 1.6% high. The hand calculations take the walls as a parallel plate in
oxide (0.05445 fF/um) and thin strips by their conformal maps, in a
permittivity between (4.1 + 1) / 2, air over the strips, and 4.1, oxide over
them. They bracket C_pair between 0.1088 and 0.1419 fF/um and C_inner between
0.0936 and 0.1173 fF/um, and ``verify/test_laplace.py`` holds the solve at
0.5 um inside both brackets. Over grounded silicon two tracks hold less between
them than over oxide, which that test holds too.

``verify/side_table.py`` solves 36 sections, widths of 2 um to 29.5 um and
spacings of 2 um to 20 um at a 0.5 um grid, into
``tests/cases/side_capacitance.csv`` (``python3 verify/side_table.py --jobs 6`` with the sources of af3733f, 5 minutes), and ``verify/fit_side.py``
fits C_pair and C_inner above to them, within 1.3% and 2.3% of every section.
The test ``side_capacitance_holds_within_3_percent_of_the_field_solve_on_every_section``
in ``tests/cp.rs`` holds the model to every section, and
``spice_model_computes_what_the_rust_model_does`` holds the ``inductor3`` that
luncoil writes to the Rust model's Cp within 0.1% on every coil.

The rows are sections, held per length, and the weights of the windings'
potentials along the path are the model's own. The whole coil's solve below
holds the sum.

.. csv-table:: Side capacitance per length, the model against the solve (``cargo test --release --test cp -- --nocapture`` on af3733f)
   :header: "w, um", "s, um", "C_pair solve, fF/um", "C_pair model, fF/um", "Ratio", "C_inner solve, fF/um", "C_inner model, fF/um", "Ratio"

   2.00, 2.00, 0.11835, 0.11981, 1.012, 0.09501, 0.09717, 1.023
   2.00, 3.00, 0.09142, 0.09230, 1.010, 0.07025, 0.07160, 1.019
   2.00, 4.00, 0.07686, 0.07751, 1.008, 0.05720, 0.05812, 1.016
   2.00, 6.00, 0.06099, 0.06147, 1.008, 0.04336, 0.04384, 1.011
   2.00, 10.00, 0.04664, 0.04695, 1.007, 0.03131, 0.03144, 1.004
   2.00, 20.00, 0.03397, 0.03390, 0.998, 0.02127, 0.02096, 0.985
   4.00, 2.00, 0.12456, 0.12431, 0.998, 0.10305, 0.10259, 0.996
   4.00, 3.00, 0.09700, 0.09651, 0.995, 0.07683, 0.07638, 0.994
   4.00, 4.00, 0.08195, 0.08149, 0.994, 0.06281, 0.06243, 0.994
   4.00, 6.00, 0.06539, 0.06507, 0.995, 0.04775, 0.04750, 0.995
   4.00, 10.00, 0.05021, 0.05005, 0.997, 0.03449, 0.03434, 0.996
   4.00, 20.00, 0.03657, 0.03631, 0.993, 0.02332, 0.02300, 0.986
   8.00, 2.00, 0.13151, 0.13080, 0.995, 0.11145, 0.11012, 0.988
   8.00, 3.00, 0.10352, 0.10267, 0.992, 0.08421, 0.08319, 0.988
   8.00, 4.00, 0.08813, 0.08736, 0.991, 0.06944, 0.06868, 0.989
   8.00, 6.00, 0.07100, 0.07049, 0.993, 0.05335, 0.05294, 0.992
   8.00, 10.00, 0.05505, 0.05481, 0.996, 0.03889, 0.03876, 0.997
   8.00, 20.00, 0.04033, 0.04011, 0.995, 0.02638, 0.02619, 0.993
   12.50, 2.00, 0.13649, 0.13601, 0.996, 0.11708, 0.11598, 0.991
   12.50, 3.00, 0.10829, 0.10766, 0.994, 0.08940, 0.08861, 0.991
   12.50, 4.00, 0.09272, 0.09217, 0.994, 0.07429, 0.07374, 0.993
   12.50, 6.00, 0.07531, 0.07500, 0.996, 0.05767, 0.05746, 0.996
   12.50, 10.00, 0.05891, 0.05886, 0.999, 0.04249, 0.04254, 1.001
   12.50, 20.00, 0.04350, 0.04344, 0.999, 0.02905, 0.02900, 0.998
   20.00, 2.00, 0.14202, 0.14222, 1.001, 0.12321, 0.12287, 0.997
   20.00, 3.00, 0.11372, 0.11366, 1.000, 0.09524, 0.09507, 0.998
   20.00, 4.00, 0.09803, 0.09800, 1.000, 0.07988, 0.07986, 1.000
   20.00, 6.00, 0.08040, 0.08052, 1.002, 0.06281, 0.06302, 1.003
   20.00, 10.00, 0.06363, 0.06392, 1.005, 0.04698, 0.04733, 1.007
   20.00, 20.00, 0.04756, 0.04773, 1.003, 0.03254, 0.03269, 1.004
   29.50, 2.00, 0.14706, 0.14781, 1.005, 0.12862, 0.12899, 1.003
   29.50, 3.00, 0.11865, 0.11909, 1.004, 0.10049, 0.10088, 1.004
   29.50, 4.00, 0.10287, 0.10330, 1.004, 0.08494, 0.08542, 1.006
   29.50, 6.00, 0.08509, 0.08560, 1.006, 0.06756, 0.06817, 1.009
   29.50, 10.00, 0.06806, 0.06866, 1.009, 0.05118, 0.05189, 1.014
   29.50, 20.00, 0.05152, 0.05186, 1.006, 0.03577, 0.03632, 1.015

The whole differential capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``verify/substrate.py --planes N`` puts N panel planes through each metal's
thickness, evenly from its bottom to its top, so the walls that face each
other hold their charge. Panels give a lower bound on a thick conductor's
capacitance, because the field that slips between the planes only lowers it.
``verify/substrate_table.py --whole`` takes, for every coil and the sized VCO's,
the differential capacitance in the box with oxide in place of the silicon
with 7 planes (0.5 um apart), and adds what the silicon adds at 3.6 GHz from
the thin panels of the substrate table, into ``tests/cases/coil_capacitance.csv``
(``verify/substrate_table.py --whole`` as ``make capacitance-table`` runs it, with the sources of af3733f, 9 minutes on 7 workers).

Two straight tracks 8 um wide and 8 um apart, 300 um and 200 um long, give per
length with 7 planes 0.94 times, and with one plane 0.79 times, the
cross-section's finite-difference solve (``straight_pair`` of ``verify/test_substrate.py`` and ``laplace.pair`` at 0.5 um, with the sources of af3733f: 0.05784 and 0.04823 against 0.06137 fF/um), and
``verify/test_substrate.py`` holds the thick figure within 0.90 to 1.00 of it
and the thin one under 0.85. Refining the whole coil's solve raises it:

.. list-table:: Oxide box, differential capacitance in fF, 7 planes against 4 and a 0.5 um grid against 1 um (``substrate.oxide_capacitance`` of ``verify/substrate.py`` with each step and plane count, with the sources of af3733f)
   :header-rows: 1

   * - Coil
     - 1 um, 4 planes
     - 1 um, 7 planes
     - 0.5 um, 4 planes
     - 0.5 um, 7 planes
   * - coil (shipped)
     - 16.58
     - 17.03
     - 16.61
     - 17.10
   * - coil_t5w4r80
     - 51.84
     - 53.73
     - 53.79
     - 56.33

So the committed figures read a few per cent low, more on tight pitch.
``tests/cdiff.rs`` holds Cp plus what the ends' branches add across LA and LB
at 3.6 GHz to the solve's total, no more than 6% under it and 20% over it, on
every coil and the sized VCO's (``whole_differential_capacitance_holds_to_the_solve_on_every_coil``):

.. csv-table:: Whole differential capacitance at 3.6 GHz, the model against the solve (``cargo test --release --test cdiff -- --nocapture`` on af3733f)
   :header: "Coil", "Model, fF", "Solve, fF", "Ratio"

   coil (shipped), 19.07, 17.90, 1.066
   coil_t2w20r150, 43.75, 41.82, 1.046
   coil_t2w20s2r198, 56.35, 53.22, 1.059
   coil_t2w29p99s2r198, 65.58, 64.05, 1.024
   coil_t2w2s20r198, 13.33, 14.18, 0.940
   coil_t2w2s2r20p01, 4.55, 3.90, 1.167
   coil_t2w4s8r100, 10.85, 11.13, 0.975
   coil_t2w6r50, 11.85, 10.89, 1.088
   coil_t3w10r120, 56.55, 50.30, 1.124
   coil_t3w19p46s2r198, 105.81, 99.56, 1.063
   coil_t3w2s2r31p47, 12.78, 11.44, 1.117
   coil_t3w5s8r198, 38.81, 38.64, 1.004
   coil_t3w6s6p02r100, 23.85, 23.60, 1.011
   coil_t3w6s6r100, 23.89, 23.62, 1.012
   coil_t4w15s3r198, 116.44, 108.90, 1.069
   coil_t4w17p42s2r198, 148.75, 137.40, 1.083
   coil_t4w2s20r129p2, 19.80, 19.66, 1.007
   coil_t4w2s2r35p48, 20.56, 18.49, 1.112
   coil_t4w3s6r160, 48.25, 46.05, 1.048
   coil_t4w6r100, 64.19, 55.01, 1.167
   coil_t5w15p74s2r198, 187.54, 172.60, 1.087
   coil_t5w2s20r190, 35.93, 36.04, 0.997
   coil_t5w2s2r39p48, 29.28, 26.13, 1.120
   coil_t5w4r80, 63.93, 54.12, 1.181
   r03_t3, 17.33, 16.85, 1.028
   r04_t3, 40.76, 40.95, 0.995
   r06_t5, 50.48, 48.43, 1.042
   coil_vco36, 61.61, 61.93, 0.995

The model lies from 0.940 (coil_t2w2s20r198, on the band's lower edge) to
1.181 (coil_t5w4r80) times the solve. The tight-pitch coils sit over it, where
the solve reads lowest. The model lies under it on the narrow tracks far apart,
where on coil_t2w2s20r198 Cp is 0.962 of the oxide box's figure and the ends'
branches take 0.77 of what the silicon adds. With the model of 16c2a56, Cp on
grounded silicon and no leads' term, the same test fails 24 of the 28, from
0.292 (coil_t2w2s20r198) to 0.940, and coil_vco36 at 0.591. The leads' term is
first order and not fitted, and the crossings' zones take the side term as if
the windings ran on.

Sources of the numbers
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Number
     - Value
     - Source
   * - TopMetal2, TopMetal1 sheet resistance (typical)
     - 11, 18 mOhm/sq
     - "SG13G2 Process Specification", 2.13, RSTM2 and RSTM1; the corners
       carry the spread as ``coil_rsh_tm2`` and ``coil_rsh_tm1``
   * - TC1 of TopMetal2, TopMetal1
     - 3800, 3700 ppm/K
     - "SG13G2 Process Specification", 2.13, TC1RSTM2 and TC1RSTM1
   * - TopVia2 resistance
     - 1.1 ohm
     - "SG13G2 Process Specification", 2.14, RTV2
   * - TopMetal2, TopMetal1 thickness
     - 3.0, 2.0 um
     - "SG13G2 Process Specification", 2.16, TTM2 and TTM1
   * - height of TopMetal2, TopMetal1 over the silicon
     - 11.23, 6.43 um
     - "SG13G2 Process Specification", 2.16 and Fig. 1.1.1, summed
   * - oxide between TopMetal1 and TopMetal2
     - 2.80 um
     - "SG13G2 Process Specification", 2.16, TILTM2
   * - oxide permittivity
     - 4.1
     - the kit's interconnect technology file of typical parasitics, every
       oxide from the substrate to TopMetal2
   * - substrate resistivity
     - 50 Ohm cm
     - "SG13G2 Process Specification", 2.13, RSBLK
   * - TopVia2 size, space, enclosure
     - 0.90, 1.06, 0.50 um
     - "SG13G2 Layout Rules", 5.24, TV2.a to TV2.d
   * - silicon permittivity, mu0, eps0
     - 11.9
     - physical constants, not kit figures

The coil's own extraction
-------------------------

Magic can't extract an ``inductor3``, so ``luncoil draw`` writes the coil's own
extracted netlist into ``build/extracted`` and ``signoff/vco.toml`` names it as
``extracted``. It holds the ``inductor3`` with ``shunt=0`` and Cp, Cox, Rsub and
Csub as elements, from the same equations, so the spiral's capacitance is
counted once (design review R1). signoff requires it to match the schematic and
to hold at least half of the capacitance that Magic finds on the layout. A test
holds the schematic (``shunt=1``) and the extraction to within 1e-6 of each
other in impedance at 3.6 GHz to 15 GHz, and the fault
``extraction_without_shunt`` plants an extraction without its shunt elements,
which that test catches.

Proof of the model
------------------

``verify/neumann.py`` reads the coil's GDS with gdstk and shares no code with
luncoil. It merges each metal, pairs the facing edges of each strip to find its
centre line and width, joins the strips at bends, at the centre tap and at the
TopVia2 arrays, clips the path at the IND edge, and finds the path between two
ports. Any metal left unexplained, a missing label or port, or a file that can't
be read is an error. Each straight piece is split into filaments across the
width and through the thickness (6 by 2 by default), mitred at the bends. It sums
the partial inductances of every pair: the exact formula for parallel filaments,
numerical integration for the 45 degree pairs, and a self term at Grover's
geometric mean distance of the filament's section. Its tests check parallel
filaments and a rectangular bar against closed forms, corner pairs against
Grover, missing layers and garbled files, and the convergence below.

.. list-table:: Filament count on the shipped coil, 2 through the thickness, on 2930ee0 (``python3 verify/neumann.py build/gds/coil.gds --across N``)
   :header-rows: 1

   * - across
     - L total, nH
     - L1, nH
     - k
   * - 1
     - 0.8784
     - 0.2992
     - 0.4681
   * - 2
     - 0.8236
     - 0.2677
     - 0.5375
   * - 4
     - 0.8142
     - 0.2617
     - 0.5542
   * - 8
     - 0.8157
     - 0.2621
     - 0.5544
   * - 12 (4 through)
     - 0.8148
     - 0.2617
     - 0.5550

The impedance solve
~~~~~~~~~~~~~~~~~~~

``verify/impedance.py`` gives the same filaments their resistance and solves
R + j omega L for the loss. It splits each straight piece on a grid that is finer
at the faces (cosine spacing, 10 across and 4 through by default), because the
skin depth of TopMetal2 is about 1.5 um at 3.6 GHz. The partial inductances are
those of the inductance proof, except that parallel filaments closer than four
times their largest side take the geometric mean distance of their two sections
in closed form, since the thin filaments at the faces are far from square. The
filaments of one piece are in parallel between its end nodes and the pieces are
in series, so the impedance from port to port is 1^T (B^T Z^-1 B)^-1 1, with Z the
filament impedance matrix and B the incidence of filaments on pieces. Each
TopVia2 array on the path adds 1.1 ohm over its count of vias. At 0 Hz the
current divides by conductance alone.

It gives R and L from LA to LB and for each half at 3.15 GHz, 3.6 GHz and
4.05 GHz, and writes the shipped coil's card (``--card``). Its tests check that at
0 Hz it gives the shipped coil's squares (1.1819 ohm against 1.1851 ohm by hand)
and the inductance proof's L (0.8110 nH against 0.8147 nH), that a bar alone
(10 um by 3 um, 16 by 8 filaments) rises from 1.000 at 1 MHz to 1.26 at 3.6 GHz and 3.0 at 30 GHz, where it lies
1.26 times above the perimeter skin-depth estimate with a slope of 0.47 in
ln R against ln f, that the loss depends on Rsh / f alone, and that a missing or
garbled GDS fails.

.. list-table:: Grid of the solve on the shipped coil at 3.6 GHz, on 17b7251 (``python3 verify/impedance.py build/gds/coil.gds --whole --frequency 3.6 --across N --through M``)
   :header-rows: 1

   * - across by through
     - R at 0 Hz, ohm
     - L at 0 Hz, nH
     - R, ohm
     - L, nH
     - Q
   * - 4 by 2
     - 1.18217
     - 0.81127
     - 1.64626
     - 0.78374
     - 10.77
   * - 6 by 3
     - 1.18201
     - 0.81101
     - 1.67242
     - 0.78238
     - 10.58
   * - 10 by 4 (default)
     - 1.18193
     - 0.81097
     - 1.67900
     - 0.78162
     - 10.53
   * - 16 by 8
     - 1.18190
     - 0.81093
     - 1.68700
     - 0.78123
     - 10.47

The default grid is 0.5% below the 16 by 8 one in R and within 0.05% in L.
On narrow bars it leaves out more of the excess over DC (0.84 times that of a
32 by 16 grid on a 2 um bar at 3.6 GHz), but the excess there is only about 1%.

The loss of every coil
~~~~~~~~~~~~~~~~~~~~~~

The table holds the model's Rs and the solve's at the three frequencies, their
ratio to each one's own DC resistance, and the series Q (omega L over Rs, without
the shunt part). The model takes Q from its low-frequency L. The last column is
the share of the solve's loss that crowding adds, that is the part above the
same strips each carrying its current alone (each metal's DC resistance times the
solve of a bar of that width, plus the vias).

.. csv-table:: Loss and L at the typical corner on bab23ed (``python3 -m verify.loss_report`` with the shipped coil and the 26 test coils)
   :header: "Coil", "f, GHz", "Rs model, ohm", "Rs solve, ohm", "Error, %", "R_ac/R_dc model", "R_ac/R_dc solve", "L model, nH", "L solve, nH", "Error, %", "Q model", "Q solve", "Error, %", "Crowding, %"

   coil (shipped), 3.15, 1.617, 1.620, -0.1, 1.365, 1.370, 0.7837, 0.7839, -0.03, 9.59, 9.58, +0.1, 15
   coil (shipped), 3.60, 1.681, 1.679, +0.1, 1.418, 1.421, 0.7808, 0.7816, -0.10, 10.51, 10.53, -0.2, 15
   coil (shipped), 4.05, 1.740, 1.736, +0.3, 1.469, 1.469, 0.7784, 0.7797, -0.16, 11.38, 11.43, -0.4, 16
   coil_t2w20r150, 3.15, 1.779, 1.744, +2.0, 1.689, 1.661, 1.6373, 1.6382, -0.06, 18.22, 18.59, -2.0, 19
   coil_t2w20r150, 3.60, 1.849, 1.813, +2.0, 1.756, 1.727, 1.6348, 1.6352, -0.02, 20.00, 20.40, -2.0, 19
   coil_t2w20r150, 4.05, 1.915, 1.879, +1.9, 1.818, 1.790, 1.6331, 1.6327, +0.02, 21.71, 22.11, -1.8, 20
   coil_t2w20s2r198, 3.15, 2.285, 2.247, +1.7, 1.629, 1.605, 2.5576, 2.5543, +0.13, 22.15, 22.50, -1.5, 15
   coil_t2w20s2r198, 3.60, 2.375, 2.332, +1.9, 1.693, 1.665, 2.5546, 2.5506, +0.16, 24.33, 24.74, -1.7, 16
   coil_t2w20s2r198, 4.05, 2.459, 2.413, +1.9, 1.753, 1.723, 2.5525, 2.5476, +0.19, 26.41, 26.86, -1.7, 16
   coil_t2w29p99s2r198, 3.15, 1.690, 1.687, +0.2, 1.883, 1.887, 2.0147, 2.0095, +0.26, 23.60, 23.58, +0.1, 24
   coil_t2w29p99s2r198, 3.60, 1.753, 1.756, -0.2, 1.954, 1.965, 2.0130, 2.0064, +0.33, 25.97, 25.84, +0.5, 24
   coil_t2w29p99s2r198, 4.05, 1.812, 1.823, -0.6, 2.019, 2.039, 2.0119, 2.0038, +0.40, 28.25, 27.97, +1.0, 25
   coil_t2w2s20r198, 3.15, 18.640, 18.588, +0.3, 1.011, 1.008, 3.5547, 3.5511, +0.10, 3.77, 3.78, -0.2, 0
   coil_t2w2s20r198, 3.60, 18.698, 18.633, +0.4, 1.014, 1.010, 3.5547, 3.5510, +0.11, 4.30, 4.31, -0.2, 0
   coil_t2w2s20r198, 4.05, 18.762, 18.683, +0.4, 1.017, 1.013, 3.5547, 3.5507, +0.11, 4.82, 4.84, -0.3, 0
   coil_t2w2s2r20p01, 3.15, 5.804, 5.806, -0.0, 1.005, 1.006, 0.1856, 0.1857, -0.07, 0.63, 0.63, -0.0, 0
   coil_t2w2s2r20p01, 3.60, 5.813, 5.816, -0.1, 1.006, 1.007, 0.1855, 0.1857, -0.09, 0.72, 0.72, -0.0, 0
   coil_t2w2s2r20p01, 4.05, 5.822, 5.827, -0.1, 1.008, 1.009, 0.1855, 0.1856, -0.05, 0.81, 0.81, +0.0, 1
   coil_t2w4s8r100, 3.15, 4.806, 4.810, -0.1, 1.042, 1.044, 1.4755, 1.4769, -0.09, 6.08, 6.08, +0.0, 1
   coil_t2w4s8r100, 3.60, 4.859, 4.865, -0.1, 1.054, 1.056, 1.4749, 1.4762, -0.09, 6.87, 6.86, +0.0, 1
   coil_t2w4s8r100, 4.05, 4.917, 4.925, -0.2, 1.067, 1.069, 1.4744, 1.4754, -0.07, 7.63, 7.62, +0.1, 2
   coil_t2w6r50, 3.15, 1.859, 1.881, -1.2, 1.147, 1.164, 0.5305, 0.5305, -0.00, 5.65, 5.58, +1.2, 9
   coil_t2w6r50, 3.60, 1.909, 1.932, -1.2, 1.178, 1.195, 0.5288, 0.5291, -0.05, 6.27, 6.19, +1.2, 10
   coil_t2w6r50, 4.05, 1.958, 1.982, -1.2, 1.209, 1.226, 0.5271, 0.5277, -0.12, 6.85, 6.78, +1.1, 11
   coil_t3w10r120, 3.15, 3.978, 3.965, +0.3, 1.506, 1.504, 2.9575, 2.9570, +0.02, 14.71, 14.76, -0.3, 21
   coil_t3w10r120, 3.60, 4.162, 4.137, +0.6, 1.576, 1.569, 2.9488, 2.9500, -0.04, 16.02, 16.13, -0.6, 22
   coil_t3w10r120, 4.05, 4.334, 4.300, +0.8, 1.641, 1.631, 2.9417, 2.9442, -0.08, 17.27, 17.42, -0.9, 23
   coil_t3w19p46s2r198, 3.15, 4.029, 3.989, +1.0, 1.948, 1.933, 4.5636, 4.5616, +0.04, 22.42, 22.63, -1.0, 30
   coil_t3w19p46s2r198, 3.60, 4.200, 4.175, +0.6, 2.031, 2.023, 4.5569, 4.5532, +0.08, 24.54, 24.67, -0.5, 31
   coil_t3w19p46s2r198, 4.05, 4.357, 4.352, +0.1, 2.107, 2.109, 4.5520, 4.5463, +0.13, 26.59, 26.58, +0.0, 32
   coil_t3w2s2r31p47, 3.15, 9.800, 9.809, -0.1, 1.008, 1.010, 0.6754, 0.6744, +0.14, 1.36, 1.36, +0.2, 1
   coil_t3w2s2r31p47, 3.60, 9.823, 9.839, -0.2, 1.010, 1.013, 0.6752, 0.6742, +0.15, 1.55, 1.55, +0.3, 1
   coil_t3w2s2r31p47, 4.05, 9.850, 9.872, -0.2, 1.013, 1.017, 0.6750, 0.6740, +0.15, 1.74, 1.74, +0.4, 1
   coil_t3w5s8r198, 3.15, 10.674, 10.779, -1.0, 1.077, 1.089, 6.8532, 6.8339, +0.28, 12.71, 12.55, +1.3, 3
   coil_t3w5s8r198, 3.60, 10.874, 10.991, -1.1, 1.097, 1.110, 6.8497, 6.8298, +0.29, 14.25, 14.06, +1.4, 4
   coil_t3w5s8r198, 4.05, 11.088, 11.213, -1.1, 1.119, 1.133, 6.8459, 6.8258, +0.30, 15.71, 15.49, +1.4, 4
   coil_t3w6s6p02r100, 3.15, 4.642, 4.674, -0.7, 1.149, 1.158, 2.4201, 2.4219, -0.08, 10.32, 10.26, +0.6, 7
   coil_t3w6s6p02r100, 3.60, 4.787, 4.804, -0.3, 1.185, 1.191, 2.4157, 2.4185, -0.12, 11.41, 11.39, +0.2, 8
   coil_t3w6s6p02r100, 4.05, 4.938, 4.933, +0.1, 1.222, 1.223, 2.4111, 2.4153, -0.17, 12.43, 12.46, -0.3, 9
   coil_t3w6s6r100, 3.15, 4.643, 4.675, -0.7, 1.149, 1.159, 2.4218, 2.4236, -0.07, 10.32, 10.26, +0.6, 7
   coil_t3w6s6r100, 3.60, 4.789, 4.805, -0.3, 1.185, 1.191, 2.4174, 2.4201, -0.11, 11.42, 11.39, +0.2, 8
   coil_t3w6s6r100, 4.05, 4.939, 4.935, +0.1, 1.222, 1.223, 2.4129, 2.4169, -0.17, 12.43, 12.46, -0.3, 9
   coil_t4w15s3r198, 3.15, 6.991, 6.627, +5.5, 1.965, 1.865, 7.7196, 7.7475, -0.36, 21.86, 23.14, -5.5, 31
   coil_t4w15s3r198, 3.60, 7.330, 6.946, +5.5, 2.061, 1.955, 7.7022, 7.7331, -0.40, 23.77, 25.18, -5.6, 32
   coil_t4w15s3r198, 4.05, 7.640, 7.247, +5.4, 2.148, 2.040, 7.6890, 7.7212, -0.42, 25.61, 27.11, -5.5, 33
   coil_t4w17p42s2r198, 3.15, 6.523, 6.469, +0.8, 2.172, 2.158, 7.1704, 7.1759, -0.08, 21.76, 21.96, -0.9, 39
   coil_t4w17p42s2r198, 3.60, 6.822, 6.816, +0.1, 2.272, 2.274, 7.1568, 7.1602, -0.05, 23.73, 23.76, -0.1, 40
   coil_t4w17p42s2r198, 4.05, 7.096, 7.144, -0.7, 2.363, 2.383, 7.1468, 7.1472, -0.01, 25.63, 25.46, +0.7, 41
   coil_t4w2s20r129p2, 3.15, 24.693, 24.657, +0.1, 1.008, 1.007, 4.1083, 4.1155, -0.17, 3.29, 3.30, -0.3, 0
   coil_t4w2s20r129p2, 3.60, 24.754, 24.711, +0.2, 1.011, 1.009, 4.1082, 4.1152, -0.17, 3.75, 3.77, -0.3, 0
   coil_t4w2s20r129p2, 4.05, 24.822, 24.771, +0.2, 1.014, 1.012, 4.1082, 4.1149, -0.16, 4.21, 4.23, -0.4, 0
   coil_t4w2s2r35p48, 3.15, 13.437, 13.471, -0.3, 1.011, 1.014, 1.1996, 1.1989, +0.06, 1.77, 1.76, +0.3, 1
   coil_t4w2s2r35p48, 3.60, 13.479, 13.525, -0.3, 1.014, 1.018, 1.1992, 1.1985, +0.06, 2.01, 2.00, +0.4, 1
   coil_t4w2s2r35p48, 4.05, 13.525, 13.585, -0.4, 1.017, 1.022, 1.1987, 1.1981, +0.05, 2.26, 2.24, +0.5, 2
   coil_t4w3s6r160, 3.15, 23.934, 24.034, -0.4, 1.023, 1.028, 9.1083, 9.0923, +0.18, 7.53, 7.49, +0.6, 1
   coil_t4w3s6r160, 3.60, 24.088, 24.217, -0.5, 1.030, 1.035, 9.1069, 9.0903, +0.18, 8.55, 8.49, +0.7, 2
   coil_t4w3s6r160, 4.05, 24.259, 24.418, -0.7, 1.037, 1.044, 9.1054, 9.0882, +0.19, 9.55, 9.47, +0.8, 2
   coil_t4w6r100, 3.15, 6.828, 6.966, -2.0, 1.280, 1.308, 4.3103, 4.3070, +0.08, 12.49, 12.24, +2.1, 18
   coil_t4w6r100, 3.60, 7.125, 7.273, -2.0, 1.336, 1.365, 4.2996, 4.2976, +0.05, 13.65, 13.37, +2.1, 20
   coil_t4w6r100, 4.05, 7.415, 7.571, -2.1, 1.390, 1.421, 4.2894, 4.2889, +0.01, 14.72, 14.42, +2.1, 22
   coil_t5w15p74s2r198, 3.15, 9.478, 9.352, +1.3, 2.361, 2.334, 10.1244, 10.1433, -0.19, 21.14, 21.47, -1.5, 44
   coil_t5w15p74s2r198, 3.60, 9.950, 9.910, +0.4, 2.479, 2.474, 10.1007, 10.1182, -0.17, 22.96, 23.09, -0.6, 46
   coil_t5w15p74s2r198, 4.05, 10.378, 10.437, -0.6, 2.585, 2.605, 10.0831, 10.0973, -0.14, 24.72, 24.62, +0.4, 47
   coil_t5w2s20r190, 3.15, 40.372, 40.220, +0.4, 1.010, 1.008, 10.2209, 10.2158, +0.05, 5.01, 5.03, -0.3, 0
   coil_t5w2s20r190, 3.60, 40.487, 40.318, +0.4, 1.013, 1.011, 10.2208, 10.2154, +0.05, 5.71, 5.73, -0.4, 0
   coil_t5w2s20r190, 4.05, 40.616, 40.429, +0.5, 1.016, 1.013, 10.2207, 10.2149, +0.06, 6.40, 6.43, -0.4, 0
   coil_t5w2s2r39p48, 3.15, 17.261, 17.300, -0.2, 1.013, 1.017, 1.8931, 1.8902, +0.15, 2.17, 2.16, +0.4, 1
   coil_t5w2s2r39p48, 3.60, 17.326, 17.384, -0.3, 1.017, 1.021, 1.8924, 1.8896, +0.15, 2.47, 2.46, +0.5, 2
   coil_t5w2s2r39p48, 4.05, 17.398, 17.477, -0.5, 1.021, 1.027, 1.8917, 1.8890, +0.14, 2.77, 2.75, +0.6, 2
   coil_t5w4r80, 3.15, 10.316, 10.476, -1.5, 1.131, 1.150, 4.8908, 4.8879, +0.06, 9.38, 9.23, +1.6, 11
   coil_t5w4r80, 3.60, 10.616, 10.816, -1.8, 1.164, 1.188, 4.8837, 4.8813, +0.05, 10.41, 10.21, +1.9, 13
   coil_t5w4r80, 4.05, 10.930, 11.169, -2.1, 1.198, 1.226, 4.8763, 4.8745, +0.04, 11.35, 11.11, +2.2, 15
   r03_t3, 3.15, 13.545, 13.542, +0.0, 1.013, 1.014, 2.4106, 2.4145, -0.16, 3.52, 3.53, -0.2, 1
   r03_t3, 3.60, 13.597, 13.598, -0.0, 1.017, 1.019, 2.4103, 2.4141, -0.16, 4.01, 4.02, -0.2, 1
   r03_t3, 4.05, 13.655, 13.660, -0.0, 1.022, 1.023, 2.4099, 2.4136, -0.15, 4.49, 4.50, -0.1, 1
   r04_t3, 3.15, 9.711, 9.854, -1.5, 1.089, 1.106, 6.2588, 6.2399, +0.30, 12.76, 12.53, +1.8, 4
   r04_t3, 3.60, 9.915, 10.071, -1.5, 1.112, 1.130, 6.2543, 6.2352, +0.31, 14.27, 14.00, +1.9, 5
   r04_t3, 4.05, 10.131, 10.294, -1.6, 1.136, 1.155, 6.2494, 6.2307, +0.30, 15.70, 15.40, +1.9, 6
   r06_t5, 3.15, 29.042, 29.086, -0.2, 1.015, 1.019, 9.5470, 9.5369, +0.11, 6.51, 6.49, +0.3, 1
   r06_t5, 3.60, 29.172, 29.242, -0.2, 1.020, 1.024, 9.5461, 9.5357, +0.11, 7.40, 7.38, +0.4, 1
   r06_t5, 4.05, 29.316, 29.416, -0.3, 1.025, 1.030, 9.5451, 9.5343, +0.11, 8.29, 8.25, +0.5, 2

.. csv-table:: Crowding onset, same run
   :header: "Coil", "w, um", "s, um", "Turns", "f_crit, GHz", "Solve, GHz"

   coil (shipped), 10, 2, 2, 0.52, 1.50
   coil_t2w20r150, 20, 2, 2, 0.24, 0.66
   coil_t2w20s2r198, 20, 2, 2, 0.24, 0.78
   coil_t2w29p99s2r198, 29.99, 2, 2, 0.15, below 0.50
   coil_t2w2s20r198, 2, 20, 2, 23.75, above 8
   coil_t2w2s2r20p01, 2, 2, 2, 4.32, above 8
   coil_t2w4s8r100, 4, 8, 2, 3.24, above 8
   coil_t2w6r50, 6, 2, 2, 0.96, 3.30
   coil_t3w10r120, 9.995, 2, 3, 0.52, 1.05
   coil_t3w19p46s2r198, 19.455, 2, 3, 0.24, below 0.50
   coil_t3w2s2r31p47, 1.995, 2, 3, 4.34, above 8
   coil_t3w5s8r198, 4.995, 8, 3, 2.25, above 8
   coil_t3w6s6p02r100, 5.995, 6.02, 3, 1.44, 4.16
   coil_t3w6s6r100, 5.995, 6, 3, 1.44, 4.15
   coil_t4w15s3r198, 15, 3, 4, 0.35, 0.55
   coil_t4w17p42s2r198, 17.42, 2, 4, 0.28, below 0.50
   coil_t4w2s20r129p2, 2, 20, 4, 23.75, above 8
   coil_t4w2s2r35p48, 2, 2, 4, 4.32, above 8
   coil_t4w3s6r160, 3, 6, 4, 4.32, above 8
   coil_t4w6r100, 6, 2, 4, 0.96, 1.74
   coil_t5w15p74s2r198, 15.735, 2, 5, 0.31, below 0.50
   coil_t5w2s20r190, 1.995, 20, 5, 23.87, above 8
   coil_t5w2s2r39p48, 1.995, 2, 5, 4.34, above 8
   coil_t5w4r80, 3.995, 2, 5, 1.62, 2.81
   r03_t3, 2.625, 6.55, 3, 5.75, above 8
   r04_t3, 5.195, 6.17, 3, 1.82, above 8
   r06_t5, 2.415, 5.65, 5, 5.97, above 8

The model's Rs lies within 5.5% of the solve on every coil at every frequency
of the band, against our own target of 10%, and no coil misses it. The worst is
coil_t4w15s3r198, whose crowding the fit overstates by a few per cent. Crowding
adds up to 47% of the loss (coil_t5w15p74s2r198 at 4.05 GHz) and about 15% on
the shipped coil. Wide, closely spaced tracks with several turns crowd the most,
and tracks narrower than about 5 um, or spaced wider than their width, hardly at
all.

The model's L, now with its band factor, lies within 0.42% of the solve's at
every frequency of the band (coil_t4w15s3r198 at 4.05 GHz), and its Q within
5.6% of the solve's, the error now coming from Rs. Before the band factor the
model held the low-frequency L, and its Q ran up to 5.3% above the solve's on
the 17 coils of that time.

The onset table puts f_crit, the expression of Kuhn and Ibrahim, beside the
frequency where the solve's loss first exceeds that of the strips alone by 10%,
which is where their 1 + (f / f_crit)^2 / 10 reaches 1.1. The solve shows the
onset 1.6 to 3.4 times above f_crit, above 8 GHz on the narrow or wide-spaced
coils, and already below the lowest solved frequency on the widest tracks, so
the expression is a cautious guide, and the fit takes the frequency as
f / f_crit with constants of its own.

The two halves of the shipped coil differ. The TopMetal1 bridge and two of the
four TopVia2 arrays lie on the LA side, so LA to LC is 0.800 ohm and LC to LB
0.681 ohm at 3.6 GHz, while ``inductor3`` puts half of the whole coil's Rs on each
side. Driven one at a time, the halves add up to 1.481 ohm, 12% below the
1.679 ohm of the whole, because each winding then lacks the field of the
neighbouring windings of the other half. The test that expected the halves
within 3% of each other stays in as a listed miss.

The five coils of the proof and the shipped one are cells of
``signoff/vco.toml``, each with its own extraction. The bench ``coil``
(``verify/coil_bench.py``) runs ngspice on each cell of the netlist that signoff
hands it, with every ``inductor3`` taken at 10 MHz rather than at its default
``f0`` in the band, drives LA to LB, LA to LC and LB to LC at 10 MHz, and
compares L and k with the filament sum over the cell's GDS. It prints
``l_error_pct``, the worst total-inductance error of the five test coils, for
the row ``coil_inductance`` (at most 10%), and ``k_error``, the worst error of
k. The shipped coil is reported apart as ``shipped_l_error_pct``, because its
card is the filament sum itself. The bench also runs the impedance solve on
every cell, and ngspice on the cell's ``inductor3`` with ``shunt=0`` at 3.15 GHz,
3.6 GHz and 4.05 GHz, and prints ``rs_error_pct`` and ``q_error_pct``, the worst
errors of Rs and Q at 3.6 GHz over the test coils, and ``band_l_error_pct``, the
worst error of L at the three frequencies, with the shipped coil's apart. These
are figures of our own, and no row of the specification reads them. It refuses
a header away from 27 C, where the solve's sheet resistances would not hold.

In ``signoff run signoff/vco.toml`` on bab23ed the bench printed
``l_error_pct = 0.509``, ``k_error = 0.0103``, ``shipped_l_error_pct = 0.461``,
``rs_error_pct = 2.042``, ``q_error_pct = 2.132``, ``band_l_error_pct = 0.114``,
and 0.000 for the shipped coil's Rs, Q and L in the band, which its card gives.
The shipped coil's L at 10 MHz is the solve's L at 3.15 GHz taken back by the
band factor, 0.46% below the filament sum. ``pex`` passed on all six cells. In a
fresh clone's ``.ci/run`` on 1861991, before the band factor and the path sum,
it had printed ``l_error_pct = 1.622``, ``rs_error_pct = 1.159`` and
``q_error_pct = 4.965``.

.. list-table:: Inductance on af3733f (``python3 -m verify.model_table coil coil_t2w6r50 coil_t2w20r150 coil_t3w10r120 coil_t4w6r100 coil_t5w4r80``)
   :header-rows: 1

   * - Coil
     - Path sum, nH
     - Corrected, nH
     - Filaments, nH
     - Error bare, %
     - Error corrected, %
     - k model
     - k filaments
   * - coil (shipped)
     - 0.824
     - 0.811
     - 0.815
     - +1.0
     - -0.5
     - 0.551
     - 0.555
   * - coil_t2w6r50
     - 0.551
     - 0.539
     - 0.542
     - +1.7
     - -0.5
     - 0.542
     - 0.552
   * - coil_t2w20r150
     - 1.729
     - 1.719
     - 1.725
     - +0.2
     - -0.3
     - 0.574
     - 0.571
   * - coil_t3w10r120
     - 3.046
     - 3.040
     - 3.050
     - -0.1
     - -0.3
     - 0.599
     - 0.596
   * - coil_t4w6r100
     - 4.376
     - 4.365
     - 4.372
     - +0.1
     - -0.2
     - 0.766
     - 0.774
   * - coil_t5w4r80
     - 4.948
     - 4.918
     - 4.923
     - +0.5
     - -0.1
     - 0.750
     - 0.759

The filament sum of coil_t3w10r120, 3.050 nH with k = 0.596, is 2.7% above
the 2.97 nH and k = 0.59 of the field solve in the core feasibility studies.

.. list-table:: Loss and shunt part at the typical corner, same run (Rsub and Csub are the totals under the disc; Magic: ``verify/magic_cap.tcl`` on the whole cell, leads outside IND included; SRF: differential, LC open, B grounded)
   :header-rows: 1

   * - Coil
     - Rs at DC, ohm
     - Plate, fF
     - Cox, fF
     - Magic, fF
     - Cp, fF
     - Rsub, ohm
     - Csub, fF
     - SRF, GHz
   * - coil (shipped)
     - 1.185
     - 27.3
     - 70.1
     - 36.4
     - 18.22
     - 2433
     - 21.7
     - 41.5
   * - coil_t2w6r50
     - 1.620
     - 11.1
     - 39.1
     - 17.6
     - 11.54
     - 3817
     - 13.8
     - 63.6
   * - coil_t2w20r150
     - 1.053
     - 109.0
     - 202.2
     - 127.3
     - 40.11
     - 1214
     - 43.4
     - 18.9
   * - coil_t3w10r120
     - 2.641
     - 65.4
     - 145.6
     - 75.9
     - 54.85
     - 1569
     - 33.6
     - 12.4
   * - coil_t4w6r100
     - 5.333
     - 43.8
     - 115.9
     - 51.3
     - 63.30
     - 1918
     - 27.5
     - 9.6
   * - coil_t5w4r80
     - 9.123
     - 28.6
     - 90.1
     - 34.7
     - 63.48
     - 2377
     - 22.2
     - 9.0

The self-resonance is the model's only. The filament sum has no capacitance, so
there is no reference for it beyond a hand calculation. On the shipped coil the
model at its default f0 resonates at 41.46 GHz, and by hand, from the card's L at
3.6 GHz, Cp, and each end's Cox in series with its C, 41.34 GHz
(``verify/test_model_table.py``, which allows 3%, on af3733f).

Checks against hand calculations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are the outputs of ``cargo test --release --test model --test cox --
--nocapture`` on 2930ee0, all on the shipped coil.

- Rs at DC: the squares counted on the drawn polygons (area over width squared,
  less the dead ends and the tap) give 80.2 squares of TopMetal2 and 7.1 of
  TopMetal1 with 100 vias, so 1.1851 ohm by hand against 1.1850 ohm by the model.
  The test allows 3%.
- Parallel plate: the drawn area inside IND over the oxide gives 27.80 fF by
  hand against the model's area term of 27.31 fF (5% allowed).
- Cox against Magic: 70.1 fF by luncoil against 36.4 fF by Magic, a ratio of
  1.93. Magic counts much less fringe than the field solve below, which puts
  luncoil's figure near twice Magic's. The test holds the ratio between 1.4 and
  2.8, which a Cox off by a factor of 2 either way would leave.
- Cox against a 2D field solve: ``verify/laplace.py`` solves the cross-section
  of the two windings (finite differences, 0.5 um grid, the stack's oxides,
  nitride and air) and gives 0.1401 fF/um. Along the band's mean perimeter this
  is 59.4 fF, and luncoil's 70.1 fF is 1.18 times that. The test allows 0.75 to
  1.5. Sakurai and Tamaru's fit assumes one dielectric, while here the fringe
  above the passivation is in air, which is why luncoil runs high.

Speed
-----

``make bench-coil`` times the model (inductance, DC resistance, Rs at the three
frequencies of the band and the shunt part) against the filament sum and the
impedance solve on the six coils of the bench, one after the other in one
process each. On 8667c73 the model took 28 us (2 turns) to 205 us (5 turns) a
coil, almost all of it the path sum of the inductance, the filament sum 0.40 s
to 1.1 s and the impedance solve (the whole coil and both halves at three
frequencies) 2.5 s to 19 s, Python start-up included. The solve takes about
90,000 times as long as the model. Before the path sum the model took 0.65 us to
1.0 us a coil (3737199). ``verify/loss_tables.py``, as ``make reference`` runs
it, solved 17 coils and 24 bars in 38.5 s on 8 cores on 3737199.
A 5-turn coil with its halves takes up to 1.4 GB of memory.
