# luncoil

luncoil sizes an LC-VCO on IHP SG13G2 together with the octagonal spiral inductor that it draws itself, following the layout-aware flow of the Cyclone paper. One typed description in TOML goes in, and the coil comes out as a GDS layout, a LEF abstract and a SPICE schematic, all drawn from the same geometry. The spiral is symmetric with a centre tap, wound on TopMetal2 with its crossings on TopMetal1, and carries the kit's inductor marking so that the kit's LVS deck extracts it as an `inductor3`. The sizing loop and the VCO core come in later releases.

## Commands

    make            # draw the default coil (designs/coil.toml) into build/gds, lef and cells
    make test       # run the tests

Both build luncoil with cargo first. `make layout` draws every coil from source into `build/`, `make views` rewrites the committed LEF and schematics, and `bash .ci/run` is what CI runs.

`luncoil draw FILE` refuses a description with an unknown or missing key, a value outside its bounds, a kit that luncoil does not know, or a radius too small for its turns, and then writes nothing. The message names the key.

| key | meaning | bounds |
|---|---|---|
| `tech.kit` | the process kit | `ihp-sg13g2` |
| `coil.name` | the cell name | letters, digits and `_` |
| `coil.radius` | outer radius, centre to the outer edge of the flats, um | 20 to 198 (GFil.i), and room for the turns |
| `coil.turns` | number of turns | 2 to 5 |
| `coil.width` | track width, um | 2 to 30 (TM2.a to Slt.c) |
| `coil.spacing` | winding spacing, um | 2 to 20 (from TM2.b) |
| `coil.lead` | length of each lead beyond the outer winding, um | 5 to 200 |

Lengths are multiples of 0.01 um, so that every half length lies on the 5 nm grid.

## Tools

The project needs cargo (Rust), and for sign-off the `signoff` command with KLayout, Magic, Netgen and ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`. The crates are gds21 and lef21 for the views, serde and toml for the description, and clap for the command line.

`signoff run signoff/vco.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. Open items stay in `signoff/pending` until nothing under them fails. The test coils of 2 to 5 turns are judged for DRC, LVS and LEF by `signoff/coils.toml` until the coil's own extraction exists.
