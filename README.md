# luncoil

luncoil sizes an LC-VCO on IHP SG13G2 together with the octagonal spiral inductor that it draws itself, following the layout-aware flow of the Cyclone paper. One typed description in TOML goes in, and the coil comes out as a GDS layout, a LEF abstract, a SPICE schematic and its own extracted netlist, all drawn from the same geometry. The spiral is symmetric with a centre tap, wound on TopMetal2 with its crossings on TopMetal1, and carries the kit's inductor marking so that the kit's LVS deck extracts it as an `inductor3`. `luncoil size` sizes the coil and the VCO core together on a first-order model of the kit's devices (`doc/sizing.rst`). The core's schematic, layout and benches come in release 2.

The kit has no inductor model, so luncoil writes its own (`models/inductor3.spice`, see `doc/coil_model.rst`): two coupled half-coils with their loss and the substrate network of the Cyclone paper's Figure 4. luncoil sums the inductance over the centre line of the coil's path and writes it on every `inductor3` instance as `l0`, because a SPICE model can't sum a path. A filament (Neumann) sum over the GDS in `verify/` is its independent reference for the inductance, an impedance solve over the same filaments for the loss and for the fall of L in the band, a field solve of the silicon under the windings for the substrate network, and a field solve of windings driven against each other, over oxide in place of the silicon, for the side capacitance of Cp, to which the model's correction, skin, crowding, band, substrate and side terms are fitted. The same solve of the silicon, with the metals' thickness, holds Cp and the substrate network together to each coil's whole differential capacitance. The shipped coil's card (`models/coil_card.spice`) carries that sum's inductance and the solve's series resistance and inductance in the band into every simulation of the shipped coil.

## Commands

    make            # draw the default coil (designs/coil.toml) and write the inductor3 model
    make test       # run the tests

Both build luncoil with cargo first. `make test` sets up `build/venv`, a Python virtual environment on the system's packages with gdstk, and sympy where the system has none, added from PyPI, in which the scripts of `verify/` run. `make layout` draws every coil from source into `build/`, `make reference` adds the shipped coil's filament card and the filament sums, impedance solves and substrate solves of every coil, `make views` rewrites the committed LEF, schematics, models, filament sums and solves, `make side-table` rewrites the side-capacitance solves (about 5 minutes), `make capacitance-table` rewrites the whole coils' differential capacitance solves (about 10 minutes), `make bench-coil` times the model against the filament sum and the solve, `make devices` writes the device tables from ngspice into `build/models/devices`, `make size` sizes the VCO into `build/designs`, `make bench-sizing` times the sizing, and `bash .ci/run` is what CI runs.

`luncoil draw FILE` refuses a description with an unknown or missing key, a value outside its bounds, a kit that luncoil does not know, or a radius too small for its turns, and then writes nothing. The message names the key.

| key | meaning | bounds |
|---|---|---|
| `tech.kit` | the process kit | `ihp-sg13g2` |
| `coil.name` | the cell name | letters, digits and `_` |
| `coil.radius` | outer radius, centre to the outer edge of the flats, um | 20 to 198 (GFil.i), and room for the turns |
| `coil.turns` | number of turns | 2 to 5 |
| `coil.width` | track width, um | 2 to 29.99 (TM2.a to one step below Slt.c) |
| `coil.spacing` | winding spacing, um | 2 to 20 (from TM2.b) |
| `coil.lead` | length of each lead beyond the outer winding, um; outside IND not in the cell's netlists | 5 to 200 |

Lengths are multiples of 0.01 um, so that every half length lies on the 5 nm grid. The model's fits hold over the whole table: the test coils in `tests/cases/coils` include its corners (the widest track of each number of turns at the largest radius, 2 um tracks and spacing at the smallest radius of each number of turns, and 2 um tracks 20 um apart), so luncoil refuses no size for want of a fit.

## Sizing

    luncoil size designs/vco36.toml      # writes designs/vco36.sized.toml and prints the predictions
    luncoil predict designs/vco36.sized.toml
    luncoil draw designs/vco36.sized.toml

`luncoil size DESCRIPTION [--out FILE] [--workers N] [--evaluations N]` anneals the variables of the description and writes it back with a `[coil]` and a `[core]` table added, under a first line naming the command. The same description and seed give the same file to the bit, whatever the worker count. It prints every row of the specification at every corner, the worst corner of each, and the swing, current, VCE and tail headroom at each corner in the lowest and highest band. `luncoil predict` prints the same for a sized file, and `luncoil draw` draws its coil. The description is refused, and nothing written, for an unknown or missing key, a value outside its bounds, a start outside the bounds or a kit other than `ihp-sg13g2`; the message names the key.

| table | holds |
|---|---|
| `tech` | `kit` |
| `spec` | the specification's figures: frequency, tuning range, supply and its maximum, current, swing, VCE, start-up, pushing, tuning voltages, the phase-noise target and offset |
| `spec.corner` | the five corners as the locked limits give them: process, VDD, temperature, rppd, cap_cmim and npn13G2 sections, and the coil's TopMetal2 and TopMetal1 sheet resistances |
| `topology` | `kind`, `band_bits`, `coil` |
| `bounds` | least and greatest value of each of the 17 variables: the coil's radius, turns, width and spacing, the pair's emitters, the coupling and base capacitors, the base resistor, the tail's base and step widths, the clamp current, the set swing, the bank's unit capacitor and switch, the varactor's fingers and coupling capacitor, and the gate feed's length |
| `start` | where the annealing starts, one value for each variable |
| `fixed` | sizes that the loop does not choose (coil lead, resistor widths, tail and switch lengths, varactor finger, well reference) |
| `model` | the first-order model's assumptions, each with its source on the sizing page |
| `cost` | the weights of phase noise, power and tuning, the penalty, and the margin by which each row is met |
| `anneal` | `seed`, `evaluations`, `batch`, `reanneal_every`, `temperature_ratio`, `anneal_scale`, `cost_precision` |

The device tables in `models/devices` come from `verify/device_table.py`, which runs one ngspice deck per device and corner on one thread each. `verify/cost_sympy.py` derives equations 1 to 6 of the paper with sympy and compares them with `luncoil equations` at several points.

## Tools

The project needs cargo (Rust), Python 3 with NumPy, gdstk and sympy for the filament reference and the checks in `verify/`, and for sign-off the `signoff` command with KLayout, Magic, Netgen and ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`. The tests also run ngspice and Magic. The crates are gds21 and lef21 for the views, serde and toml for the description, clap for the command line, rand_chacha and rand_core for the annealing's seeded stream, and indicatif for its progress bar.

`signoff run signoff/vco.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. Open items stay in `signoff/pending` until nothing under them fails. It judges the shipped coil and the five coils of the inductance proof, each with its own extraction, and the bench `coil` holds the model to the filament sum and prints its Rs and Q against the impedance solve. The other test coils and the sized VCO's coil are judged for DRC, LVS and LEF by `signoff/coils.toml`.
