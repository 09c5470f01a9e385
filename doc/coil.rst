The coil cell
=============

The coil is a symmetric octagonal spiral with a centre tap, drawn by ``luncoil
draw`` from a description such as ``designs/coil.toml``. The windings are on
TopMetal2 and each crossing between two neighbouring windings has one bridge on
TopMetal2 and one on TopMetal1, joined to the windings by TopVia2 arrays. The
same geometry gives the GDS, the LEF and the SPICE schematic, so the three views
can't drift apart.

Geometry
--------

Ring 0 is the outermost winding. Its outer edge on the four flats lies at the
description's radius from the centre, and each further ring steps in by width
plus spacing. The crossings alternate between the top and bottom flats. The
electrical midpoint sits on ring 0, so the centre tap LC leaves it on TopMetal2
without crossing another winding. The ends LA and LB sit on the innermost ring at
the bottom and run out on TopMetal1 under the other windings. This is the
arrangement that the kit's LVS deck expects of an ``inductor3`` ("SG13G2 Layout
Rules", section 6.12).

With an even number of turns the midpoint is at the bottom, next to the ends, and
all three leads leave on the same side. With an odd number it is at the top, and
LC leaves upwards. A symmetric spiral can't do otherwise unless a lead crosses the
middle of the coil.

Every vertex lies on the 5 nm grid and every edge is at a multiple of 45 degrees.
The flats are exact. On the 45 degree edges the perpendicular width and spacing
are rounded up to the grid, so they are at most 3.6 nm wider than described and
never narrower. The crossing bridges keep at least the described spacing to the
winding ends around them, and the TopMetal1 leads keep TM1.b to the TopMetal1
bridges of the bottom crossings. A radius too small for the crossings or the ends
is refused with a message that names ``coil.radius``.

The kit's inductor marking covers the coil: IND, PWell block and the no-fill
layers as one octagon 2 um past the outer winding, the ``inductor3`` text in the
centre, and an IND pin rectangle with its IND text on each lead at the IND edge.
Outside IND each lead runs on to the cell edge, where its label and pin shape
are. A row of substrate contacts on Metal1 beside LB is the port B, so that the
substrate terminal of the inductor can be labelled on metal.

The no-fill octagon sets the largest coil. GFil.i ("SG13G2 Layout Rules",
section 5.9) allows a GatPoly:nofill shape of at most 400 um by 400 um, and the
octagon is 4 um wider than the coil, so the radius stops at 198 um. Up to
22cbdfd the bound was 500 um. Coils drawn at random within it by ``luncoil
draw`` on 22cbdfd and judged by ``signoff run --only drc,lvs,lef`` failed DRC
on GFil.i above a radius of about 198 um (11 of 12 with radii of 189 um to
294 um, the one that passed being at 189 um), and ``rand_t4w21p0s3p0r241`` at
241 um failed it again when we reran it there. A larger coil is now
refused with a message that names ``coil.radius`` and the rule, and the three
test coils at 198 um pass DRC (the run under Test coils). We chose the bound
over a GatPoly marking smaller than the coil, which would let poly fill under
the outer windings, because the coils of the core feasibility studies (1.6 nH
at 80 um, 2.97 nH at 120 um) are far inside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Meaning
   * - LA
     - TopMetal1
     - one end, left of the axis
   * - LC
     - TopMetal2
     - centre tap, on the axis (bottom for an even number of turns, top for an odd one)
   * - LB
     - TopMetal1
     - the other end, right of the axis
   * - B
     - Metal1
     - substrate, through a row of contacts outside IND

The deck orders the terminals of an ``inductor3`` by the x position of its
ports, so LA, LC and LB must lie left to right, which the drawing keeps.

What the deck measures
----------------------

The schematic carries the sizes that the kit's LVS deck derives from the drawn
shapes, and signoff holds them to 1%. The deck reads ``w`` and ``s`` as the least
width and spacing of TopMetal2 inside IND, ``nr_r`` as the number of separate
TopMetal2 pieces inside IND, and ``d`` from the top edge of the metal's extent,
less the windings. The drawing has exactly as many TopMetal2 pieces as turns, so
``d`` comes out as the inner diameter across the flats.

The deck drops every edge of the extent that touches a port, and with it every
edge that touches such an edge. With LC at the top and the ends at the bottom
nothing would be left and ``d`` would read 0. So with an odd number of turns the
IND marking is notched at LC to one grid step inside the outer winding. The deck
then reads the width there as 5 nm narrow, and the schematic carries that value
(9.995u for a 10 um coil). The metal itself is not changed.

The deck also reads the two walls of the notch as a space in TopMetal2, 5 nm
long and as far apart as the notch is wide. Up to 22cbdfd the notch was as wide
as the lead, which is the track width, so on a coil with an odd number of turns
and a spacing wider than its width the deck took the notch for the winding
spacing, and ``d`` followed from it. On ``r03_t3`` (3 turns, 2.63 um wide at
6.55 um) it extracted ``s=2.63u d=148.33u`` against the schematic's
``s=6.55u d=132.65u``, and LVS failed (``signoff run --only drc,lvs,lef`` on
22cbdfd, which failed ``r04_t3`` and ``r06_t5`` the same way). The notch is now as wide as the larger
of the width and the spacing, so the least space that the deck finds is the
winding spacing, and in the run under Test coils the deck extracted
``s=6.55u d=132.65u`` on ``r03_t3``, as the schematic has it. ``cargo test``
holds every test coil to this with a space check of TopMetal2 inside IND,
measured on the polygons with corners included.

``luncoil deck-check`` compares luncoil's sizes with the netlist that the deck
extracted during sign-off, and CI runs it on every coil.

Test coils
----------

The default coil and 26 test coils under ``tests/cases/coils/`` span 2 to 5
turns, widths of 2 um to 29.99 um, spacings of 2 um to 20 um and radii of
20.01 um to the largest, 198 um. Each number of turns has coils with the spacing below and
above the width, so that DRC and LVS see the notch at LC in both cases and the
no-fill marking at its largest. Three of them (``r03_t3``, ``r04_t3`` and
``r06_t5``) are random coils that failed LVS on 22cbdfd, kept as they were
drawn. Two descriptions under ``tests/cases/coils/refused/`` must be refused
with ``coil.radius`` named: a random coil of 241 um that failed GFil.i on
22cbdfd, and one 0.01 um past the largest radius.

On 07ac04d the default coil and the 16 test coils of then all passed DRC, LVS
and LEF, and ``luncoil deck-check`` found luncoil's sizes equal to the deck's on
every one. The sizes below are the deck's, from ``bash .ci/run`` on a fresh
clone of that commit with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Cell
     - Turns
     - Width (um)
     - Spacing (um)
     - Radius (um)
     - Deck w, s, d (um), nr_r
   * - ``coil``
     - 2
     - 10
     - 2
     - 75
     - 10, 2, 106, 2
   * - ``coil_t2w6r50``
     - 2
     - 6
     - 2
     - 50
     - 6, 2, 72, 2
   * - ``coil_t2w20r150``
     - 2
     - 20
     - 2
     - 150
     - 20, 2, 216, 2
   * - ``coil_t2w20s2r198``
     - 2
     - 20
     - 2
     - 198
     - 20, 2, 312, 2
   * - ``coil_t2w4s8r100``
     - 2
     - 4
     - 8
     - 100
     - 4, 8, 168, 2
   * - ``coil_t3w10r120``
     - 3
     - 10
     - 2
     - 120
     - 9.995, 2, 172.03, 3
   * - ``coil_t3w5s8r198``
     - 3
     - 5
     - 8
     - 198
     - 4.995, 8, 334.03, 3
   * - ``coil_t3w6s6r100``
     - 3
     - 6
     - 6
     - 100
     - 5.995, 6, 140.03, 3
   * - ``coil_t3w6s6p02r100``
     - 3
     - 6
     - 6.02
     - 100
     - 5.995, 6.02, 139.95, 3
   * - ``r03_t3``
     - 3
     - 2.63
     - 6.55
     - 87.3
     - 2.625, 6.55, 132.65, 3
   * - ``r04_t3``
     - 3
     - 5.2
     - 6.17
     - 181.21
     - 5.195, 6.17, 306.57, 3
   * - ``coil_t4w6r100``
     - 4
     - 6
     - 2
     - 100
     - 6, 2, 140, 4
   * - ``coil_t4w3s6r160``
     - 4
     - 3
     - 6
     - 160
     - 3, 6, 260, 4
   * - ``coil_t4w15s3r198``
     - 4
     - 15
     - 3
     - 198
     - 15, 3, 258, 4
   * - ``coil_t5w4r80``
     - 5
     - 4
     - 2
     - 80
     - 3.995, 2, 104.05, 5
   * - ``coil_t5w2s20r190``
     - 5
     - 2
     - 20
     - 190
     - 1.995, 20, 200.05, 5
   * - ``r06_t5``
     - 5
     - 2.42
     - 5.65
     - 128.88
     - 2.415, 5.65, 188.41, 5

In that run DRC of ``coil`` took 5 s and LVS 3 s, the 16 test coils took 8 s
of DRC and 10 s of LVS together, and the whole of ``.ci/run`` took 43 s on
8 cores.

The test coils are judged by ``signoff/coils.toml`` for DRC, LVS and LEF only,
and a test holds that file's list of cells to the folder and the sized coils.
The five coils of the inductance proof are also cells of
``signoff/vco.toml`` beside the shipped coil, where the coil's own extracted
netlist with the substrate network stands as their extraction.

Model
-----

The coil model page describes the ``inductor3`` model in
``models/inductor3.spice`` and its proof.

Faults
------

Two faults are planted as patches to the generator and run by the ``faults``
check of ``signoff run signoff/vco.toml``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``centre_tap_open``
     - the centre tap lead starts 2 um short of the outer winding
     - lvs of ``coil``
   * - ``spiral_space_cut``
     - the windings step in by 0.5 um less than width plus spacing, so a
       2.0 um spacing is drawn at 1.5 um
     - drc of ``coil``, rule TM2.b
