Sizing
======

``luncoil size designs/vco36.toml`` sizes the coil and the core together on a
first-order model, as section 4 of "CYCLONE: Automated Design and Layout of RF
LC-Oscillators" does. The description holds the specification with its five
corners, the topology, the bounds of the 17 variables, the sizes that the loop
does not choose, the model's assumptions, the weights of the cost and the
annealing schedule with its seed. The result, ``designs/vco36.sized.toml``, is
the description with a ``[coil]`` and a ``[core]`` table added, so
``luncoil draw`` and ``luncoil predict`` read one file. ngspice does not run
inside the loop yet, and the core has no schematic yet, so every figure on this
page is a prediction of the first-order model and none is signed off.

The device tables
-----------------

The model reads the kit's devices from tables, one for each device, written by
``verify/device_table.py`` (``make devices``). It runs one ngspice deck of
``models/devices`` per device and corner, each in its own folder and on one
thread, with the corner's sections of cornerHBT, cornerMOSlv, cornerRES and
cornerCAP and its temperature. The tables are committed in ``models/devices``
and held equal to a fresh run by signoff's rebuilt check.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Device
     - Grid
     - Columns
   * - npn13G2
     - Nx 1 to 8, VBE 0.6 V to 1.1 V by 25 mV, VCE 0.3, 0.7, 1.1 and 1.5 V
     - IC, IB, gm at 1 kHz, and the input, feedback and output admittance at
       3.6 GHz
   * - sg13_lv_nmos
     - L 0.13 and 0.25 um, VGS 0 V to 1.3 V by 50 mV, VDS 0.025 V to 1.32 V
     - ID, gm and gds at 1 kHz, Cgg and Cdd at 1 MHz, per um of width
   * - sg13_lv_pmos varactor
     - L 0.25, 0.5 and 1 um, gate to well -1.2 V to 1.2 V by 50 mV
     - C at 1 MHz, C and G at 3.6 GHz, per um of width
   * - cap_cmim
     - five plates from 5 um to 40 um
     - C at 1 MHz, C and G at 3.6 GHz, fitted to area, edge and series resistance
   * - rppd
     - W 0.5 and 1 um, L 2 um to 50 um
     - R and body C, fitted to a length term and the heads

The npn is read at a collector current rather than a VBE. VBE is interpolated
in ln IC, and gm, the base current and the admittances linearly in IC, because
they follow IC. The npn13G2 runs with self-heating, and at 125 C every thermal
node needs a ``.nodeset`` at zero rise, or the first Newton step sends a NaN
into the thermal network.

The model
---------

For each corner, band code and tuning voltage the model settles the core in
three passes. The tank is the coil at the band's frequency (the corrected path
sum with the band factor, and the series resistance at the corner's sheet
resistances and TC1), the band bank with its switches, the varactors behind
their coupling capacitors with the rppd gate feed, the pair's large-signal input
through the coupling network, the wiring and the output load. Its loss gives
R_eff = Rs + R_diodes + R_gate (equations 1 and 2) and R_p = (omega L)^2 / R_eff.

The tail is the clamp current in the mirror diode, scaled by the band code's
width, at the drain voltage that the pair leaves it. The bases are biased from
VDD through rppd, so the emitters sit a VBE and the base current's drop below
VDD. With the loop at its clamp the swing is (2/pi) I_clamp R_p. Elsewhere it
lies between the set point and that value, at
set + (open - set) / (1 + loop gain), and the tail carries the current that
holds it.

The peak VCE is that of the transistor that is off: its collector at the top
of the swing, its emitter a VBE of the whole tail below the other base, plus an
allowance of 0.1 V for what the first harmonic leaves out. Start-up is the
bias's start, the mirror gate's charge from the clamp current and the
envelope's growth from a 1 uA kick to 90% of the swing row, with the pair's
small-signal conductance against 1/R_p. The gate feed's settling time is its
resistance times the gate node's capacitance.

Every row is judged at its own worst corner and in both bands. Tuning runs all
eight codes at VTUNE 0.2 V and 1.0 V, pushing the lowest, a middle and the
highest code at mid tuning with VDD 50 mV either side, the peak VCE the lowest
and highest band at 1.32 V, and the mismatch rows the first corner with the
clamp three sigma low.

The cost
--------

The cost is noise_per_db times the phase noise above its target (equation 5,
worst corner and band), plus power_per_mw times the power at the first corner
(equation 3), less the tuning term of equation 6, plus the penalty weight times
each row's miss. A miss is the distance past the row's target, which is the
limit less the margin of ``[cost]``, over the limit, and is capped at 10 so
that one far miss does not drown the rest. A candidate that the model can't
settle costs infinity. ``verify/cost_sympy.py`` derives equations 1 to 6 and the
pair's current I = 4 VT G_M / n with sympy and compares them with
``luncoil equations`` at several points.

The annealing
-------------

The loop is adaptive simulated annealing. Every variable has its own
temperature, which falls as exp(-c k^(1/D)) over its generations, and the
acceptance temperature falls the same way over acceptances. The 17 variables
are integers or reals on their own steps. Candidates are drawn in batches of 8
on one thread from a ChaCha20 stream seeded from ``[anneal]``, and a set number
of workers evaluates them, so the result does not depend on the worker count.
Every 20 acceptances the loop re-anneals, rescaling each variable's temperature
by its sensitivity. The limit is a count of evaluations, never a time.

ASA's usual schedule reaches a temperature ratio of 1e-5 after 100
generations, which left the search local after a few hundred of our 20000
evaluations. One seed then ended on a design that missed the headroom row.
``anneal_scale = 20000`` spreads the same fall over the whole run.

The assumptions
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Key of ``[model]``
     - Value
     - Source
   * - ``safety``
     - 3
     - The start-up safety margin of equation 4. It is also a row of our own
       (``start_margin``), with the pair's conductance over 1/R_p.
   * - ``loop_gain``
     - 1.4
     - The least loop gain of the proportional loop in the third core study
       (1.4 to 3.5), so the swing above the set point is not understated.
   * - ``noise_factor``
     - 10
     - F of equation 5 for the cost only. It is not measured yet: the noise
       bench of release 2 takes it from ``.noise``.
   * - ``other_current_ma``
     - 0.3
     - The bias block, detector and loop, counted in the core current.
   * - ``wiring_ff``, ``load_ff``
     - 20, 20
     - Wiring on each tank node, and the 20 fF load that the benches put on
       OUTP and OUTN.
   * - ``kick_ua``
     - 1
     - The noise current across the tank that starts the benches.
   * - ``bias_start_ns``
     - 10
     - The best set voltage that never overshot in the bias-reference studies
       took about 10 ns at slow_hot.
   * - ``clamp_sigma_pct``, ``mismatch_sigmas``
     - 2.95, 3
     - The clamp reference's mismatch sigma over 30 seeds at tt in the first
       bias-reference study, taken three sigma low.
   * - ``vce_allowance_v``
     - 0.1
     - Added to the first-harmonic peak VCE.
   * - ``headroom_fraction``
     - 0.9
     - The least share of its saturated current that the tail may lose to a
       low drain voltage.
   * - ``coupling_max``
     - 0.5
     - The coupling ratio's limit of the architecture's circuit.
   * - ``vce_trough_v``
     - 0.1
     - The least VCE at the bottom of the swing, which keeps the pair out of
       deep saturation.
   * - ``feed_time_ns``
     - 8
     - The varactors' gate feed settles within about 8 ns of a supply step.

The sized VCO
-------------

``luncoil size designs/vco36.toml`` on af3733f ran 20000 evaluations (51
accepted, two re-annealings) in 14.9 s on 8 workers, 1344 evaluations a second,
and chose a 4-turn coil of 195.65 um radius, 11.70 um track and 10.31 um
spacing (7.254 nH by the corrected path sum, 0.26% below the 7.273 nH that
``verify/neumann.py`` sums on its GDS, Q 21.4 at 3.6 GHz and Cp 55.5 fF in
luncoil's model, from ``luncoil values`` and ``verify/neumann.py`` on af3733f),
one pair of four emitters and 87.7 uA of clamp.
``luncoil predict designs/vco36.sized.toml`` on af3733f gives every row met:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
     - Worst
   * - tune_low (GHz)
     - 3.15
     - 2.941
     - 2.887
     - 2.836
     - 3.002
     - 3.054
     - fast_cold
   * - tune_high (GHz)
     - 4.05
     - 4.179
     - 4.155
     - 4.105
     - 4.113
     - 4.229
     - slow_hot
   * - tune_overlap (MHz)
     - 0
     - 168.3
     - 132.0
     - 169.3
     - 165.7
     - 162.0
     - slow_cold
   * - core_current (mA)
     - 4
     - 1.288
     - 1.238
     - 1.420
     - 1.350
     - 1.224
     - slow_hot
   * - swing (V)
     - 0.6
     - 0.810
     - 0.734
     - 0.693
     - 0.880
     - 0.905
     - slow_hot
   * - pushing (MHz/V)
     - 30
     - 20.6
     - 23.3
     - 21.7
     - 11.2
     - 17.1
     - slow_cold
   * - startup (ns)
     - 20
     - 12.84
     - 13.17
     - 14.66
     - 12.79
     - 12.14
     - slow_hot
   * - vce_peak (V)
     - 1.5
     - 1.185
     - 1.241
     - 1.092
     - 1.098
     - 1.261
     - fast_cold
   * - mismatch_swing (V)
     - 0.6
     - 0.775
     -
     -
     -
     -
     - tt
   * - mismatch_startup (ns)
     - 20
     - 13.17
     -
     -
     -
     -
     - tt

Phase noise by equation 5 is -97.7 dBc/Hz at 600 kHz at the worst corner and
band, far from the cost's target of -115 dBc/Hz (a stretch row). The rows of
our own were met too: coupling ratio at most 0.376, tail headroom at least 0.946
(slow_cold), start margin at least 3.02 (slow_hot), VCE at the trough at least
0.101 V (fast_hot) and the gate feed's settling at most 5.04 ns.

Each corner and band, with the loop (swing, current) and with the clamp
current fed straight to the band-scaled mirror (fixed), from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - f (GHz)
     - R_p (Ohm)
     - Swing (V)
     - Swing fixed (V)
     - I (mA)
     - I fixed (mA)
     - VCE at 1.32 V
     - Tail VDS (V)
     - Headroom
   * - tt
     - lowest
     - 2.941
     - 1414
     - 0.810
     - 1.004
     - 1.288
     - 1.503
     - 1.185
     - 0.396
     - 0.987
   * - tt
     - highest
     - 4.179
     - 2061
     - 0.824
     - 1.037
     - 1.016
     - 1.178
     - 1.174
     - 0.407
     - 0.988
   * - slow_cold
     - lowest
     - 2.887
     - 1357
     - 0.734
     - 0.822
     - 1.238
     - 1.339
     - 1.241
     - 0.211
     - 0.946
   * - slow_cold
     - highest
     - 4.155
     - 2130
     - 0.773
     - 0.915
     - 0.958
     - 1.063
     - 1.236
     - 0.221
     - 0.949
   * - slow_hot
     - lowest
     - 2.836
     - 1054
     - 0.693
     - 0.722
     - 1.420
     - 1.464
     - 1.092
     - 0.354
     - 0.976
   * - slow_hot
     - highest
     - 4.105
     - 1778
     - 0.753
     - 0.866
     - 1.053
     - 1.153
     - 1.085
     - 0.372
     - 0.979
   * - fast_hot
     - lowest
     - 3.002
     - 1444
     - 0.885
     - 1.183
     - 1.350
     - 1.675
     - 1.098
     - 0.617
     - 1.000
   * - fast_hot
     - highest
     - 4.113
     - 2022
     - 0.880
     - 1.172
     - 1.072
     - 1.298
     - 1.082
     - 0.632
     - 1.000
   * - fast_cold
     - lowest
     - 3.054
     - 1770
     - 0.942
     - 1.320
     - 1.224
     - 1.559
     - 1.261
     - 0.462
     - 0.996
   * - fast_cold
     - highest
     - 4.229
     - 2334
     - 0.905
     - 1.231
     - 0.997
     - 1.216
     - 1.241
     - 0.471
     - 0.997

The loop narrows the swing's spread over corners and bands from 1.83
(0.722 V to 1.320 V) to 1.36 (0.693 V to 0.942 V). The VCE column is the
regulated core's, and the model does not give a VCE for the fixed tail.

``cargo bench --locked --bench sizing`` on 200a1dc (``make bench-sizing``)
timed 700 evaluations of the model alone at 2.02 s on one worker (347 a
second) and 0.37 s on 8 workers (1898 a second), both ending at the same
cost. A fresh clone's ``.ci/run`` on 200a1dc sized the VCO in 11.0 s (1819
evaluations a second on 8 workers) and wrote the committed file again to the
byte.

Other seeds give other designs. Seeds 1 to 4 with this schedule (``luncoil
size`` on copies of ``designs/vco36.toml`` that differ only in ``seed``, with
the sources of af3733f) ended at costs of 18.38, 17.60, 17.54 and 20.33, and
seed 4's design sits on the limit of VCE at the trough at fast_hot (0.100 V).
This spread is a score of the schedule and gates nothing.

The coil's inductance
----------------------

The sizing uses the corrected path sum of the coil model page, not the
current-sheet expression. Its error against the filament sum of each test
coil's GDS (``tests/cases/filament_sums.csv``), as ``cargo test --release
--locked --test model corrected_path_sum -- --nocapture`` prints it on
27bc306, with the bare path sum beside it:

.. list-table::
   :header-rows: 1

   * - Coil
     - Path sum
     - Corrected
     - k error
   * - coil
     - +1.02 %
     - -0.49 %
     - -0.0034
   * - coil_t2w20r150
     - +0.22 %
     - -0.35 %
     - +0.0031
   * - coil_t2w20s2r198
     - -0.24 %
     - -0.07 %
     - -0.0001
   * - coil_t2w29p99s2r198
     - +0.21 %
     - -0.43 %
     - +0.0072
   * - coil_t2w2s20r198
     - +0.02 %
     - -0.04 %
     - -0.0093
   * - coil_t2w2s2r20p01
     - +4.82 %
     - -0.73 %
     - -0.0271
   * - coil_t2w4s8r100
     - +0.51 %
     - -0.29 %
     - +0.0243
   * - coil_t2w6r50
     - +1.70 %
     - -0.50 %
     - -0.0102
   * - coil_t3w10r120
     - -0.13 %
     - -0.33 %
     - +0.0027
   * - coil_t3w19p46s2r198
     - -0.56 %
     - -0.45 %
     - +0.0128
   * - coil_t3w2s2r31p47
     - +2.86 %
     - -0.26 %
     - -0.0238
   * - coil_t3w5s8r198
     - +0.17 %
     - +0.16 %
     - +0.0020
   * - coil_t3w6s6p02r100
     - +0.57 %
     - -0.32 %
     - +0.0154
   * - coil_t3w6s6r100
     - +0.57 %
     - -0.31 %
     - +0.0153
   * - coil_t4w15s3r198
     - -0.51 %
     - -0.32 %
     - +0.0131
   * - coil_t4w17p42s2r198
     - -0.70 %
     - -0.52 %
     - +0.0125
   * - coil_t4w2s20r129p2
     - +0.15 %
     - -0.32 %
     - +0.0284
   * - coil_t4w2s2r35p48
     - +2.39 %
     - -0.29 %
     - -0.0237
   * - coil_t4w3s6r160
     - +0.22 %
     - +0.11 %
     - -0.0070
   * - coil_t4w6r100
     - +0.09 %
     - -0.18 %
     - -0.0077
   * - coil_t5w15p74s2r198
     - -0.67 %
     - -0.43 %
     - +0.0211
   * - coil_t5w2s20r190
     - +0.07 %
     - -0.05 %
     - -0.0009
   * - coil_t5w2s2r39p48
     - +2.18 %
     - -0.16 %
     - -0.0126
   * - coil_t5w4r80
     - +0.50 %
     - -0.10 %
     - -0.0084
   * - r03_t3
     - +0.59 %
     - -0.28 %
     - -0.0074
   * - r04_t3
     - +0.16 %
     - +0.17 %
     - -0.0015
   * - r06_t5
     - +0.35 %
     - +0.04 %
     - -0.0147

The worst is -0.73% (coil_t2w2s2r20p01), well inside the 3% that the
optimiser's inductance must hold.

What the model leaves out
-------------------------

- The varactor's loss: the sg13_lv_pmos tables are read with the kit's
  ``rfmode=0``, in which the device is nearly lossless, so R_diodes holds only
  the band switches' and capacitors' loss.
- The varactor at 0 V reads 36.1 fF where the core study read
  29 fF. The test of the table against the study stays in as an expected
  failure.
- The rppd fits apply the kit's width reduction, so the resistance per um is
  0.6% to 1% above the kit's figure for the drawn width.
- cap_cmim corners scale only the area term.
- Pushing is the frequency's change with VDD through the pair's and the bank's
  capacitances at the settled swing. Where the loop is at its clamp the swing
  follows VDD only through the tail's drain voltage.
- The device tables are about 0.55 MB, the npn's 0.35 MB of it, larger than the
  other committed tables, because every emitter count and corner has its own
  grid.
