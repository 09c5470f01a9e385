Design review
=============

This is our table of the design review of the plan and of the later reviews
of the revised plan, the amplitude-control change and the varactor-feed
change, with one row for each finding and the test or run that covers it.
R22 was found by a study rather than by a review. Every fix is part of the
luncoil architecture, except the first fix of R15, which the row "R15 revised"
replaces, and that of R22, which was withdrawn after R23. The cases of a
second review follow the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - With the spiral metal taken out of the extraction and Cox left inside
       the model, the netlist of ``coil`` holds 0 fF where Magic finds 44 fF.
       signoff refuses an extraction that holds under half of what Magic
       finds.
     - blocks a release
     - The extracted netlist uses the model with ``shunt=0`` and writes Cp,
       Cox, Rsub and Csub as explicit R and C, so the capacitance of the
       spiral is counted once.
     - ``pex`` of ``coil`` and of the five coils of the inductance proof
       (101.1 fF in the shipped coil's netlist against Magic's 36.35 fF in
       a fresh clone's ``.ci/run`` on 2d638df), the
       test that holds schematic and extraction to the same impedance, which
       catches the fault ``extraction_without_shunt``, and luncoil's Cox
       against Magic's capacitance and a 2D field solve in ``tests/cox.rs``.
     - closed on 2d638df; luncoil's Cox is 1.93 times Magic's, see the coil
       model page
   * - R2
     - Magic, when the project runs it, extracts the npn13G2 with one
       emitter left open and le and we swapped. signoff mends this only in
       its own extraction.
     - blocks a release
     - The core is split into ``coil`` and ``vco_active``. signoff extracts
       ``vco_active``, the coil is extracted by the project, and the two
       netlists are joined at the leads. klayout-pex is the fallback.
     - A test that compares the devices of the joined netlist with the
       device list of the kit deck for the whole layout.
     - open: the joined extraction of the core
   * - R3
     - At slow_cold (1.08 V, -40 C) VBE is 0.88 V to 0.90 V and the tail
       needs about 0.18 V. A base bias from CMOS leaves the tail with about
       42% of its current and the swing drops to about 0.39 V.
     - misses a row
     - The bases are biased from VDD through rppd, the coupling ratio is at
       most 0.5 and the tail is sized for 0.18 V.
     - The sizing's first-order model, which judges the tail's headroom at
       every corner and band with the bases biased from VDD through rppd
       (the sizing page's table from ``luncoil predict
       designs/vco36.sized.toml`` on af3733f: tail VDS 0.211 V and 94.6% of
       the saturated current at slow_cold in the lowest band, coupling ratio
       at most 0.376), and the start-up bench at slow_cold.
     - open: predicted met, the start-up bench of release 2 is not built
   * - R4
     - The varactor (sg13_lv_pmos with source, drain and bulk tied) reads
       122 fF at V_GB = -1 V, 29 fF near 0 V and 97 fF at +1 V. A reference
       at mid supply folds the band and a low one makes KVCO negative, while
       the tune bench took the lowest band at 0.2 V. Two rows are missed.
     - misses a row
     - The gates are coupled to the tank through cap_cmim and set to VTUNE
       through rppd, and the wells sit near 0.15 V from the bias. KVCO is
       then negative. The tune bench takes the least and the greatest
       oscillating frequency over all bands and tuning points.
     - The monotonic check of the tune bench, and a test of its figure on
       one falling and one rising band.
     - open: the varactor bank and the tune bench
   * - R5
     - ``luncoil draw`` placed devices and wrote the LEF before
       ``layout/devices.py`` had made the cells. The wires had no pins to
       land on and the LEF could not include their metal.
     - costs time
     - ``layout/devices.py`` runs first and writes leaf GDS with a table of
       outlines and pins. luncoil draws on that table, and a merge step
       writes the GDS and the LEF.
     - The ``lef`` check of signoff on ``vco_core``.
     - open: the device PCell step (``layout/devices.py``) and the ``lef``
       check on ``vco_core``
   * - R6
     - A tank that only rings down still crosses zero at its resonance (a
       dead core read 4.348 GHz against 4.369 GHz live), so a dead
       oscillator passes the tuning and pushing rows. The lowest band has
       the least margin.
     - blocks a release
     - A frequency counts only while the settled envelope stays above
       0.54 V. The start-up bench runs in the lowest band for swing and
       start-up time and in the highest band for VCE.
     - A tune bench case on a core with its pair switched off, which must
       fail.
     - open: the tune and start-up benches of release 2
   * - R7
     - At 1.32 V the envelope still fell by 2% over the last 10 ns of a
       40 ns run. The start-up VCE peak reached 1.70 V in a voltage-limited
       core against 1.35 V settled, and nothing sized it.
     - misses a row
     - The swing is read only once the envelope moves by less than 0.1% per
       ns, and otherwise the measure fails. The transient of the sizing loop
       also returns vce_peak and t90.
     - A bench test on a waveform that is still settling.
     - open: the start-up bench of release 2
   * - R8
     - Halving the tail W in the sized description can fall outside the
       bounds of luncoil. ``luncoil draw`` then stops, and signoff counts a
       build that stops as no catch.
     - costs time
     - Faults are patches to the code of luncoil.
     - The fault entries ``centre_tap_open`` (must fail lvs) and
       ``spiral_space_cut`` (must fail drc with rule TM2.b), run by
       ``signoff run signoff/vco.toml`` in its ``faults`` check.
     - covered
   * - R9
     - The kit deck leaves TM2.bR unchecked inside IND ("SG13G2 Layout
       Rules", section 6.12). A script that checks it there flags every
       clean coil wider than 5 um, and a spacing cut that leaves 2.0 um or
       more is caught by nothing.
     - costs time
     - The script follows the documented rule with its IND exemption and is
       tested against the kit deck on either side of the limit. The spacing
       fault cuts below TM2.b (2.0 um).
     - The fault ``spiral_space_cut`` for the cut below TM2.b, and the tests
       of ``rules/wide_space.py`` against the kit deck for the script.
     - open: release 2, the own rule script (``rules/wide_space.py``)
   * - R10
     - The plan left out the transients inside tune and push (about 7,000
       simulated ns), and a netlist of single-finger instances ran at 0.92 s
       per ns against 0.08 s with one instance per device. That came to
       107 core-minutes before any build, while CI must end within
       60 minutes.
     - blocks a release
     - Tune and push start from .ic near the settled swing, and fingers that
       share nets are merged into one instance with ng. The budget is
       counted in simulated ns (about 4,100), and the first bench on an
       extracted core measures the real cost.
     - The simulated length and run time of the benches, printed by CI.
     - open: the extracted-core benches and the timing print of CI
   * - R11
     - With the locked sheet resistances and the kit TC1, TopMetal2 runs
       from 19.9 mOhm/sq at slow_hot to 5.6 mOhm/sq at fast_cold, and at a
       fixed tail current the swing moves by a factor of 2.41. A stand-in
       met the swing at slow_hot only by reaching 1.497 V VCE at fast_cold
       and 3.98 mA at fast_hot.
     - misses a row
     - An amplitude loop (a peak detector from kit devices that steers the
       tail) holds the swing near 0.7 V at all corners.
     - The sizing page's first-order table of swing, current, VCE and
       headroom at each corner and in both bands, with the clamp current fed
       straight to the band-scaled mirror and with the loop (``luncoil
       predict designs/vco36.sized.toml`` on af3733f: the swing spreads 1.83
       times fixed and 1.36 times regulated, 0.693 V at slow_hot to 1.261 V
       of VCE at fast_cold and 1.32 V, at most 1.420 mA), the start-up bench
       at all corners, and a datasheet table of swing and current against
       corner.
     - open: predicted met, the start-up bench of release 2 is not built
   * - R12
     - A stand-in with no varactor and a fixed reference pushed by
       +125 MHz/V at fast_cold, because its saturated swing followed VDD.
     - misses a row
     - The amplitude loop of R11 keeps the pair out of saturation, and the
       bias references move by at most 0.05 V for each volt of VDD.
     - The push bench at all corners, and the fault ``varactor_on_vdd``
       (must fail spec:pushing).
     - open: the push bench and the fault ``varactor_on_vdd``
   * - R13
     - The noise bench read the swing of the start-up bench, which runs in
       another folder, and F had no source. A trnoise check of a limiting
       oscillator reads about 3 dB below equation 5, which is the factor of
       2 that the check must be able to catch.
     - costs time
     - The noise bench runs its own transient, F comes from the ``.noise``
       run of the static case, and the trnoise check expects the 3 dB.
     - The trnoise comparison run, recorded in the datasheet.
     - open: the noise bench and its trnoise run
   * - R14
     - The sizing places the lowest band on an inductance that is too high.
       The optimiser used the current-sheet expression, 5.7% to 9.9% above
       the filament sum on the drawn coils, while the benches use the shipped
       coil's filament card, so a band placed at 3.15 GHz comes out at
       3.24 GHz to 3.32 GHz.
     - blocks a release
     - The expression is multiplied by a correction fitted to the filament
       sums and held within 3% of them on every test coil, and the band plan
       is checked against the shipped coil's card before the sized
       description is committed.
     - The test ``corrected_path_sum_holds_within_3_percent_of_every_filament_sum``
       in ``tests/model.rs``. The sizing reads the same corrected sum, which
       it holds within -0.73% to +0.17% of the filament
       sum on all 27 test coils (each coil's error is tabled on the sizing
       page, from ``cargo test --release --locked --test model
       -- --nocapture`` on 27bc306), and the sized coil's 7.2541 nH lies 0.26%
       below the 7.2733 nH that ``verify/neumann.py`` sums on its GDS (on
       af3733f). The
       tune bench on the sized core is still to come.
     - open: the correction and the sizing are in, the band plan and the
       tune bench are not built yet
   * - R15
     - At one gate voltage an sg13_lv_nmos tail carries 2.4 to 3.1 times as
       much current at fast_cold as at slow_hot, so a clamp on the gate
       voltage set for slow_hot repeats the fixed-current case (2.72 V of
       VCE at fast_cold). In an envelope model of the highest band at
       fast_cold, an integrator held at the clamp while the swing grew gave
       at least 1.55 V of VCE at any loop bandwidth. A clamp at 4 mA plus the
       auxiliary currents fails the current row at slow_hot.
     - blocks a release
     - The mirror of the tail is scaled with the band code, and a
       proportional loop with no integrator holds the swing (see R15
       revised). The first fix (an integrator with a proportional path, a
       clamp on sensed current and a soft start) failed when it was tried
       with the kit's models.
     - The start-up bench at fast_cold and 1.32 V from both start states,
       first in the highest band and since R15 revised in both bands.
     - open: the band-scaled tail and loop of the core, and the start-up
       bench of release 2
   * - R15 revised
     - Tried with the kit's models, the integrator of the first R15 fix
       wound up while the oscillation grew, and VCE reached 1.965 V at
       fast_cold from the zero-current state. A slower soft start made it
       worse. The control path ran out of headroom at 1.08 V and 125 C, and
       the slow corners took 23 ns to 29 ns to start.
     - blocks a release
     - The mirror of the tail is scaled with the band code, and a
       proportional loop with no integrator holds the swing. In the third
       study this met swing, VCE, start-up and settled current at every
       corner, in both bands and from both start states.
     - The start-up bench at fast_cold and 1.32 V in both bands and from
       both start states. The worst VCE of the third study fell in the
       lowest band.
     - open: the band-scaled tail and loop of the core, and the start-up
       bench of release 2
   * - R16
     - Without ``uic`` the operating point holds OUTP and OUTN apart across
       the DC path of the coil, which in a run drove 135 mA through two
       0.65 nH halves and threw the tank to -5.5 V within 0.1 ns. ``uic``
       cannot be used, because the rc pieces of an extracted net take .ic
       only without it. Every 10 ns run of tune and push then measures
       during settling, while the ratio of the varactors still moves with
       the swing.
     - misses a row
     - .ic is given from a settled run only to nodes that see nothing but
       capacitors (the nodes of the loop and the tail gate), and the tank is
       kicked. The settling length is measured once on the extracted core.
     - A run at one point in which a full start-up and the kicked start give
       the same frequency.
     - open: the tune and push benches of release 2 and the extracted core
   * - R17
     - signoff runs the whole start-up deck of four transients at every
       corner, again at 1.32 V, for each of 30 samples and under tail_halved.
       With tune, push, noise and spur this comes to about 12,200 simulated
       ns against the 4,300 planned. That fits 60 minutes on 2 cores only
       below about 0.4 s per ns, and at the unmerged 0.92 s per ns it takes
       over 90 minutes.
     - costs time
     - The budget counts deck runs times the transients of each run. Where
       signoff accepts it, mismatch samples run only the transients that
       their rows read, and the benches must stay below 0.3 s per ns on the
       extracted core.
     - The simulated length and run time of each bench and their sum, printed
       by CI.
     - open: the extracted-core benches and the budget counts in CI
   * - R18
     - With no oscillation the detector and its replica read alike and the
       integrator rails to the clamp. The ``.noise`` run for F and the AC
       runs for R_eff and delta Rs then sit at the clamp current, and the
       shot noise of the pair is overstated by 3.8 dB to 8.3 dB. With a
       binary bank KVCO grows roughly as f cubed (about 101 MHz/V in the
       lowest band and 195 MHz/V in the highest), and in the highest band
       -115 dBc/Hz allows only 7.9 nV/rtHz of varactor-path noise, not 11.
     - misreads the stretch row by several dB
     - Every static run holds the control node of the loop at its settled
       value, and the varactor-path noise is taken at the KVCO of the
       highest band.
     - The static current of the noise bench compared with that of the
       settled transient, and the trnoise check.
     - open: the noise bench of release 2 and its trnoise run
   * - R19
     - The band-scaled tail gives the lowest band 2.4 times the current of the
       highest, more than the factor of about 2 in R_p. In the third study
       the worst swing (0.640 V) therefore fell in the highest band and the
       worst VCE (1.341 V) in the lowest. A bench that reads swing only in
       the lowest band and VCE only in the highest prints 0.677 V and
       1.210 V, and with the clamp at 100 uA at slow_hot it passed a core
       whose highest band swung 0.590 V.
     - blocks a release
     - Every start-up figure is the worst over both bands and both start
       states, in the bench and in the sizing loop.
     - The tests of the start-up bench's picker, and the case with the clamp
       at 100 uA as a run that must fail.
     - open: the start-up bench of release 2 and its picker
   * - R20
     - A supply step couples into the varactor gates, and their rppd feed
       (1.84 pF and 19.8 kOhm, about 36 ns) still moved the envelope of the
       highest band by 0.16% to 0.25% per ns at 40 ns. The rule of 0.1% per
       ns then fails the swing row at every corner.
     - misses a row
     - The varactor feed settles within about 8 ns of a supply step, through
       a smaller time constant with its loss counted in R_p or through a
       power-on path. A longer transient is not used, as it would add about
       1,800 ns to the budget.
     - The settling of the start-up bench in the highest band after the
       supply step.
     - open: the varactor feed of the core and the start-up bench of
       release 2
   * - R21
     - With ideal references the loop lets the swing rise with VDD, and the
       pushing is already 21.2 MHz/V at fast_cold in the highest band. There
       the frequency moves by about -191 MHz per volt of set voltage and
       -408 MHz per volt of well reference. A set voltage that falls 0.05 V
       per volt of VDD gave 30.8 MHz/V in a direct run, and both references
       at that slope give about 51 MHz/V.
     - misses a row
     - The set voltage and the well reference each move by at most 0.01 V
       per volt of VDD (about 27 MHz/V in all), and the binding push case is
       fast_cold, highest band, mid tuning. The local KVCO of about
       408 MHz/V there also halves the varactor-path noise allowance of R18,
       to about 3.8 nV/rtHz.
     - The push bench at that case, and the slope of the references, which
       the bench prints.
     - open: the push bench of release 2 and the references of the bias
       block
   * - R22
     - This case was found by a study, not by a review. In the core of the
       third study at tt, the 19.8 kOhm rppd feed put 17.8 nV/rtHz on each
       gate at 600 kHz. Through the local KVCO of -439 MHz/V in the highest
       band this gave -103.8 dBc/Hz, against -107.1 dBc/Hz from equation 5
       for the tank, so the stretch row read about -102 dBc/Hz. A longer rppd
       made it worse.
     - misreads nothing, but puts the stretch row 13 dB out of reach
     - The feed is an rppd of about 4 kOhm, whose noise below its pole is
       sqrt(4kTR), about 8 nV/rtHz. The first fix (a high-value feed of kit
       devices of about 300 MOhm, giving 1.1 nV/rtHz with 1.84 pF, with a
       power-on path for the 8 ns of R20) was withdrawn after R23.
     - The varactor-path term of the noise bench in the highest band.
     - open: the varactor feed of the core and the noise bench of release 2
   * - R23
     - A pseudo-resistor of two back-to-back diode-connected sg13_lv_pmos,
       405 MOhm at tt, measured 1.55 MOhm at ff and 125 C and 178 GOhm at ss
       and -40 C. At fast_cold its leakage left the gate at 0.746 V for a
       VTUNE of 1.0 V, which moved the lowest band from 3.143 GHz to
       3.236 GHz and missed tune_low by 86 MHz. Its pole below 300 Hz would
       sit inside the loop of any PLL, and above the pole the gate follows
       VDD through the coupling capacitor at 0.89 V per volt (about
       360 MHz/V).
     - blocks releases 2 and 3
     - The fix of R22 is withdrawn, and the feed is an rppd of about
       4 kOhm. It settles within about 8 ns (R20), puts about 8 nV/rtHz on
       the gates and costs R_p several per cent. Its pole is the bandwidth
       of the tuning port, carried in the datasheet and the Verilog-A model,
       and release 3 keeps its loop bandwidth at least ten times below it.
     - An AC run from VTUNE to the gates, and the tune bench at fast_cold.
     - open: the varactor feed of the core, the tune bench of release 2 and
       the loop of release 3
   * - R24
     - At tt in the third study the worst swing fell in the highest band and
       the worst start-up in the lowest, so a sample run of one transient
       misreads mismatch_swing or mismatch_startup. Our own mismatch row at
       slow_hot adds 30 sample runs that the budget did not count.
     - misreads a binding row
     - Sample runs cover both bands from the supply step, and the budget is
       recounted at about 13,000 simulated ns. That fits 60 minutes on
       2 cores below about 0.3 s per ns.
     - The sample runs of the start-up bench, which print the figures of
       both bands.
     - open: the sample runs of the start-up bench and the budget counts in
       CI
   * - R26
     - Found by the coil's impedance solve, not by a review. The coil's L
       falls with frequency as its current moves to the track edges. On the
       shipped coil the solve gives 0.7816 nH at 3.6 GHz against the 0.8147 nH
       of the card, which holds the low-frequency filament sum. A simulated
       tank then runs about 2% (some 70 MHz) below the coil's real frequency,
       more than the margin of the tuning rows.
     - misreads a binding row
     - The card carries L at the band from the solve as well, or the band
       plan counts the drop. The solve gives L at 3.15 GHz, 3.6 GHz and
       4.05 GHz for the whole coil and each half.
     - The test
       ``inductance_holds_within_1_percent_of_every_solve_in_the_band``,
       which the fault ``band_dropped`` fails, the coil bench's
       ``band_l_error_pct``, and the tune bench with the card.
     - closed on the model side: the model's L takes a band factor fitted to
       the solve, and the card carries the solve's L at the three
       frequencies (third review, case 1). The tune bench of release 2 is
       still to use it.
   * - R25
     - The stretch row cannot close in the studied core even with a perfect
       feed. With the base-bias noise and the varactor path both removed,
       equation 5 would give -108.5 dBc/Hz in the highest band and
       -110.5 dBc/Hz in the lowest, which is 6.5 dB and 4.5 dB short of
       -115 dBc/Hz.
     - costs time
     - The row is expected to print as unmet with its best figure. Further
       work goes to the collector shot noise of the pair, its base
       resistance and KVCO.
     - The noise bench.
     - open: the noise bench of release 2

Second review
-------------

A second review of the plan found five more cases. Each of them held for the
plan as written. The review itself simulated nothing. Cases 1, 2 and 4 are now
covered by the coil model, as their rows say, with the runs on the coil model
page.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 50

   * - No.
     - Case
     - Held for the plan
     - State
   * - 1
     - The coil loss leaves out current crowding, so the sizing favours wide
       tracks whose real loss is far higher.
     - yes
     - closed on 17b7251: ``verify/impedance.py`` solves the filaments of
       the inductance proof for R + j omega L, and the model's Rs takes the
       skin effect of each strip and the crowding by its neighbours, fitted
       to that solve. It holds within 2.5% of the solve on all 17 coils at
       3.15 GHz, 3.6 GHz and 4.05 GHz (test
       ``series_resistance_holds_within_10_percent_of_every_solve_in_the_band``,
       which the fault ``crowding_dropped`` fails), and the shipped coil's
       card carries the solve's Rs.
   * - 2
     - A 10% error in Ls passes the ``coil_inductance`` row but can move the
       real tuning range out of the specification.
     - yes
     - the model side is built on 2930ee0: ``models/coil_card.spice`` holds
       the filament L1, L2 and k of the shipped coil, ``inductor3`` takes them
       for the shipped sizes, and ``[[rebuilt]]`` holds the card to a fresh
       build. Open until the core benches use it.
   * - 3
     - Start-up is tested only with a 100 ps supply edge, so a bias that
       stays off on a slow ramp passes.
     - yes
     - open: not built yet (the start-up bench of release 2). It must also
       run at every corner from the zero-current state of the bias, set by
       .ic, with VDD already up.
   * - 4
     - The model of the centre-tapped coil has no coupling between its
       halves, so its common-mode resonance is wrong.
     - yes
     - closed on 2930ee0: the filament sum gives each half and their mutual
       inductance, ``inductor3`` couples its halves with K (k of 0.54 to
       0.77 on the bench's coils, within 0.018 of the sums), and the fault
       ``halves_uncoupled`` fails the ``coil_inductance`` row. With 1 pF from
       each end of the shipped coil, its card resonates at 7.89 GHz
       differentially and 14.74 GHz in common mode, as worked by hand (test
       ``common_mode_resonance_of_the_shipped_coil_lies_near_twice_the_differential_one``).
   * - 5
     - The phase-noise figure leaves out noise that reaches the varactors
       through KVCO, and the trnoise check has the same gap.
     - yes
     - open: not built yet (the noise bench of release 2). Noise at the
       varactor gates and at the reference must be added through KVCO to
       the figure and to the trnoise check.

The figures behind each case are as follows.

1. Crowding sets in near f = 3.1 Rsh (w + s) / (2 pi mu0 w^2). With
   11 mOhm/sq and s = 2 um this is 0.24 GHz for w = 20 um and 1.2 GHz for
   w = 5 um, well below the 3.15 GHz to 4.05 GHz of the core. The solve on
   17b7251 shows the onset (10% above the same strips alone) 1.6 to 3.5 times
   higher, at 0.66 GHz for the 20 um coil_t2w20r150, and crowding adds up to a
   third of the loss at 3.6 GHz (coil_t4w15s3r198) and 15% on the shipped
   coil. The model of 1b23d7b, a squares count with Dowell's skin factor for
   a strip carrying current on both faces, gave 1.258 ohm for the shipped
   coil at 3.6 GHz, 25% below the 1.679 ohm of the solve.
2. The Neumann sum runs on the five test coils, which need not include the
   shipped one. A coil of 0.90 nH modelled as 1.00 nH moves f_low from
   3.15 GHz to 3.32 GHz. The sum now also runs on the shipped coil, and its
   card holds 0.8147 nH where the corrected expression gives 0.810 nH.
3. Through 100 fF the supply injects 1.2 mA on the 100 ps edge but only
   12 nA on a 10 us ramp.
4. With a coupling near 0.6 between the halves, the common-mode resonance
   sits near 2 f0, while the model without coupling puts it at f0.
5. With KVCO near 140 MHz/V, 11 nV/rtHz on the reference gives -115 dBc/Hz
   at 600 kHz, and 30 nV/rtHz gives about -106 dBc/Hz.

Third review
------------

A review of the coil model, before the sizing loop reads it, found cases 1 to
6, a field solve of the windings driven against each other found case 7, and
a field solve of the whole coil found case 8.
Each is covered as its row says, and the runs are on the coil model page.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model holds the coil's low-frequency L, while the solve's L falls
       by up to 5.9% at 3.6 GHz, so a simulated tank runs low by a large
       share of the margin between bands (R26).
     - misreads a binding row
     - A band factor fitted to the solve's L at 3.15 GHz to 4.05 GHz, in
       the Rust model and in ``inductor3``, and the card's L from the solve
       at the three frequencies.
     - ``inductance_holds_within_1_percent_of_every_solve_in_the_band``
       (worst -0.42%), the fault ``band_dropped``, and the coil bench's
       ``band_l_error_pct``. Closed.
   * - 2
     - The substrate part (Rsub, Csub and their split) has no second
       method, and a field solve outside the project put the model's
       differential substrate conductance several times too high on
       tight-pitch coils.
     - misreads a row
     - A substrate field solve in ``verify/`` (a layered box, the windings at
       their potentials in differential drive, a tie ring 20 um out, the
       backside grounded), and the ends of the network given their own
       branch through the lateral path between opposite halves, with LC
       taking the rest.
     - ``differential_substrate_conductance_and_capacitance_hold_within_30_percent_of_the_solve``
       on all 27 coils (G 0.80 to 1.16, C 0.77 to 1.19 of the solve at
       3.6 GHz, against 1.1 to 41 and 0.9 to 26 before), and the fault
       ``quarter_split``. Closed for the differential mode. The common mode
       is not mended (see the coil model page).
   * - 3
     - The fits were made on widths up to 20 um, while luncoil draws up to
       30 um.
     - misreads a row
     - Ten test coils at the corners of the drawable space (the widest track
       of each turn count at the largest radius, 2 um tracks and spacing at
       the smallest radius of each turn count, and 2 um tracks 20 um apart),
       and a refit on all 27 coils.
     - The 3% test of L, the 1% test in the band and the 10% test of Rs,
       each on every coil. No fit needed a narrower span. Closed.
   * - 4
     - Two rows of ``signoff/pending`` were 'tool:' rows for parts not built
       yet.
     - costs time
     - The locked list's wording.
     - ``signoff lock``. Closed.
   * - 5
     - ``src/spec.rs`` and ``src/coil/geometry.rs`` imported from each other.
     - costs time
     - The IND margin is in the technology table, which both read.
     - The build. Closed.
   * - 6
     - The stretch rows phase_noise and supply_spur had no pending row.
     - misreads a row
     - The locked list's rows for both benches and for the bias block's
       start rows, copied into ours.
     - ``signoff lock``. Closed.
   * - 7
     - Cp's side term gave about half of a field solve of neighbouring
       windings driven against each other, so the sized tank ran high.
     - misreads a binding row
     - Refitted to the solve.
     - ``tests/cp.rs``, within 3% of 36 sections (on the reference of case
       8). Closed.
   * - 8
     - Cp rested on grounded silicon, the branches on oxide, so the coil's
       capacitance read down to a third of its solve.
     - misreads a binding row
     - Cp over oxide, with thickness, rows and leads.
     - ``tests/cdiff.rs``, 0.940 to 1.181. Closed.

Found while mending these:

- The inductance proof's fixed grid of six filaments across a track
  overstated L on 2 um tracks by up to 2.6%, because the filaments came out
  tall and thin. It now takes near-square filaments (see the coil model page).
- ngspice 45 drops an inductor whose value reaches ``temper`` through a
  ``.param`` inside a subcircuit, with no error but a fatal one from the K
  element that names it. So the band factor follows the corner's sheet
  resistance at 27 C and not its temperature.
- On coil_t4w2s20r129p2 (4 turns, 2 um tracks 20 um apart at the smallest
  radius that fits) TopMetal2 inside IND comes within 14.068 um of itself,
  less than the 20 um spacing. It stays in the spacing test as a listed miss.
  The kit's deck still reads s = 20 um there, and the coil passes DRC and LVS.
- A 30 um track, which the width bound allowed, fails Slt.c on TopMetal1 and
  TopMetal2 in the kit's deck, which flags metal exactly as wide as the rule's
  30.00 um. The bound is now one length step below (29.99 um), the 30 um coil
  is a refused case, and coil_t2w29p99s2r198 passes DRC.
- In the common mode the disc's Rsub is 2 to 4 times too high against the
  substrate solve, so the model's common-mode substrate C is 0.28 to 0.71 of
  the solve's. It is open, and the core's benches run differentially.
