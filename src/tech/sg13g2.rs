#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

#[derive(Debug)]
pub struct Tech {
    pub name: &'static str,
    pub db_unit_um: f64,
    pub grid_um: f64,

    // layers drawn by the coil generator
    pub topmetal1: Layer,
    pub topmetal1_pin: Layer,
    pub topmetal1_label: Layer,
    pub topmetal2: Layer,
    pub topmetal2_pin: Layer,
    pub topmetal2_label: Layer,
    pub topvia2: Layer,
    pub ind: Layer,
    pub ind_pin: Layer,
    pub ind_text: Layer,
    pub text: Layer,
    pub pwell_block: Layer,
    pub pwell_label: Layer,
    pub activ: Layer,
    pub psd: Layer,
    pub cont: Layer,
    pub metal1: Layer,
    pub metal1_label: Layer,
    pub nofill: &'static [Layer],

    // rules, um
    pub tm1_min_width: f64,
    pub tm1_min_space: f64,
    pub tm2_min_width: f64,
    pub tm2_min_space: f64,
    pub tm2_wide_width: f64,
    pub tm2_wide_run: f64,
    pub tm2_wide_space: f64,
    pub tv2_size: f64,
    pub tv2_space: f64,
    pub tv2_tm1_enclosure: f64,
    pub tv2_tm2_enclosure: f64,
    pub metal_slit_width: f64,
    pub cont_size: f64,
    pub cont_space: f64,
    pub activ_cont_enclosure: f64,
    pub psd_activ_enclosure: f64,
    pub psd_min_width: f64,
    pub gatpoly_nofill_max: f64,
    pub ind_margin_um: f64,

    // stack
    pub tm1_thickness_um: f64,
    pub tm2_thickness_um: f64,
    pub tm1_height_um: f64,
    pub tm2_height_um: f64,
    pub tm1_tm2_oxide_um: f64,
    pub oxide_permittivity: f64,
    pub tm1_sheet_mohm: f64,
    pub tm2_sheet_mohm: f64,
    pub tm1_tc1_per_k: f64,
    pub tm2_tc1_per_k: f64,
    pub tv2_ohm: f64,
    pub substrate_ohm_cm: f64,
}

const fn at(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

// filler exclusion
static NOFILL: [Layer; 9] = [
    at(1, 23),   // "SG13G2 Layout Rules", 2 Layer Table, Activ nofill
    at(5, 23),   // "SG13G2 Layout Rules", 2 Layer Table, GatPoly nofill
    at(8, 23),   // "SG13G2 Layout Rules", 2 Layer Table, Metal1 nofill
    at(10, 23),  // "SG13G2 Layout Rules", 2 Layer Table, Metal2 nofill
    at(30, 23),  // "SG13G2 Layout Rules", 2 Layer Table, Metal3 nofill
    at(50, 23),  // "SG13G2 Layout Rules", 2 Layer Table, Metal4 nofill
    at(67, 23),  // "SG13G2 Layout Rules", 2 Layer Table, Metal5 nofill
    at(126, 23), // "SG13G2 Layout Rules", 2 Layer Table, TopMetal1 nofill
    at(134, 23), // "SG13G2 Layout Rules", 2 Layer Table, TopMetal2 nofill
];

pub static SG13G2: Tech = Tech {
    name: "ihp-sg13g2",
    // KLayout technology definition of the kit, database unit
    db_unit_um: 0.001,
    // "SG13G2 Layout Rules", 3.1 Grid Rules
    grid_um: 0.005,

    // thick metals
    // "SG13G2 Layout Rules", 2 Layer Table, TopMetal1 drawing
    topmetal1: at(126, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, TopMetal1 pin
    topmetal1_pin: at(126, 2),
    // "SG13G2 Layout Rules", 2 Layer Table, TopMetal1 text
    // Put labels on the text purpose, which LVS reads. The KLayout layer view
    // also offers a label purpose 126/1, but that one is not in the layer table.
    topmetal1_label: at(126, 25),
    // "SG13G2 Layout Rules", 2 Layer Table, TopMetal2 drawing
    topmetal2: at(134, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, TopMetal2 pin
    topmetal2_pin: at(134, 2),
    // "SG13G2 Layout Rules", 2 Layer Table, TopMetal2 text
    topmetal2_label: at(134, 25),
    // "SG13G2 Layout Rules", 2 Layer Table, TopVia2 drawing
    topvia2: at(133, 0),

    // inductor recognition
    // "SG13G2 Layout Rules", 2 Layer Table, IND drawing
    ind: at(27, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, IND pin
    ind_pin: at(27, 2),
    // "SG13G2 Layout Rules", 2 Layer Table, IND text
    ind_text: at(27, 25),
    // "SG13G2 Layout Rules", 2 Layer Table, TEXT drawing
    text: at(63, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, PWell block
    pwell_block: at(46, 21),
    // PWell text, which the sign-off reads as the name of the substrate net
    pwell_label: at(46, 25),
    // "SG13G2 Layout Rules", 2 Layer Table, Activ drawing
    activ: at(1, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, pSD drawing
    psd: at(14, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, Cont drawing
    cont: at(6, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, Metal1 drawing
    metal1: at(8, 0),
    // "SG13G2 Layout Rules", 2 Layer Table, Metal1 text
    metal1_label: at(8, 25),
    nofill: &NOFILL,

    // TopMetal1
    // "SG13G2 Layout Rules", 5.22 TM1.a
    tm1_min_width: 1.64,
    // "SG13G2 Layout Rules", 5.22 TM1.b
    tm1_min_space: 1.64,

    // TopMetal2
    // "SG13G2 Layout Rules", 5.25 TM2.a
    tm2_min_width: 2.00,
    // "SG13G2 Layout Rules", 5.25 TM2.b
    tm2_min_space: 2.00,
    // "SG13G2 Layout Rules", 5.25 TM2.bR
    // Lines wider than this with a parallel run longer than tm2_wide_run need
    // tm2_wide_space. Inside IND the check is skipped, per "SG13G2 Layout
    // Rules", 6.12 Inductors, so the turns of a coil may sit at tm2_min_space.
    tm2_wide_width: 5.00,
    // "SG13G2 Layout Rules", 5.25 TM2.bR
    tm2_wide_run: 50.00,
    // "SG13G2 Layout Rules", 5.25 TM2.bR
    tm2_wide_space: 5.00,

    // TopVia2
    // "SG13G2 Layout Rules", 5.24 TV2.a
    tv2_size: 0.90,
    // "SG13G2 Layout Rules", 5.24 TV2.b
    tv2_space: 1.06,
    // "SG13G2 Layout Rules", 5.24 TV2.c
    tv2_tm1_enclosure: 0.50,
    // "SG13G2 Layout Rules", 5.24 TV2.d
    tv2_tm2_enclosure: 0.50,
    // "SG13G2 Layout Rules", 7.3 Slt.c, widest metal without slits
    metal_slit_width: 30.00,

    // substrate tie
    // "SG13G2 Layout Rules", 5.14 Cnt.a
    cont_size: 0.16,
    // "SG13G2 Layout Rules", 5.14 Cnt.b
    cont_space: 0.18,
    // "SG13G2 Layout Rules", 5.14 Cnt.c
    activ_cont_enclosure: 0.07,
    // "SG13G2 Layout Rules", 5.10 pSD.c1, P+ Activ in PWell
    psd_activ_enclosure: 0.03,
    // "SG13G2 Layout Rules", 5.10 pSD.a
    psd_min_width: 0.31,

    // filler exclusion
    // "SG13G2 Layout Rules", 5.9 GFil.i, the largest GatPoly:nofill is 400 um by 400 um
    gatpoly_nofill_max: 400.0,
    // IND and the no-fill layers reach this far past the outer winding, our own choice
    ind_margin_um: 2.0,

    // thickness
    // "SG13G2 Process Specification", 2.16 Layer Thickness Values, TTM1
    tm1_thickness_um: 2.0,
    // "SG13G2 Process Specification", 2.16 Layer Thickness Values, TTM2
    tm2_thickness_um: 3.0,

    // height
    // "SG13G2 Process Specification", 2.16 Layer Thickness Values, and Fig. 1.1.1
    // Heights count from the silicon under the shallow trench, because the
    // coil sits over field oxide; subtract TSTI for the height above Activ.
    // TSTI 0.40 + TILD0 0.64 + TMET1 0.42 + TILD1..TILD4 4 x 0.54
    // + TMET2..TMET5 4 x 0.49 + TILDTM1 0.85 = 6.43.
    tm1_height_um: 6.43,
    // "SG13G2 Process Specification", 2.16 Layer Thickness Values, and Fig. 1.1.1
    // TopMetal1 bottom 6.43 + TTM1 2.00 + TILTM2 2.80 = 11.23.
    tm2_height_um: 11.23,
    // "SG13G2 Process Specification", 2.16 Layer Thickness Values, TILTM2
    tm1_tm2_oxide_um: 2.80,

    // the kit's interconnect technology file of typical parasitics, ER of every
    // oxide from the substrate up to TopMetal2
    oxide_permittivity: 4.1,

    // sheet resistance
    // "SG13G2 Process Specification", 2.13 RSTM1, typical
    tm1_sheet_mohm: 18.0,
    // "SG13G2 Process Specification", 2.13 RSTM2, typical
    tm2_sheet_mohm: 11.0,

    // temperature coefficient
    // "SG13G2 Process Specification", 2.13 TC1RSTM1, 3700 ppm/K at T0 = 300 K
    tm1_tc1_per_k: 3.7e-3,
    // "SG13G2 Process Specification", 2.13 TC1RSTM2, 3800 ppm/K at T0 = 300 K
    tm2_tc1_per_k: 3.8e-3,

    // via
    // "SG13G2 Process Specification", 2.14 RTV2, typical
    tv2_ohm: 1.1,

    // substrate
    // "SG13G2 Process Specification", 2.13 RSBLK, typical
    // This is the bulk. Fig. 1.1.2 puts a 3.75 um epi layer of 20 Ohm cm on top
    // of it, right under the field oxide.
    substrate_ohm_cm: 50.0,
};

#[cfg(test)]
mod tests {
    use super::SG13G2;
    use crate::tech::lookup;

    #[test]
    fn known_kit() {
        let tech = lookup("ihp-sg13g2").expect("ihp-sg13g2 is known");
        assert!(std::ptr::eq(tech, &SG13G2));
    }

    #[test]
    fn unknown_kit() {
        assert!(lookup("nokit").is_none());
    }

    #[test]
    fn rules_on_grid() {
        let t = &SG13G2;
        let rules = [
            t.tm1_min_width,
            t.tm1_min_space,
            t.tm2_min_width,
            t.tm2_min_space,
            t.tm2_wide_width,
            t.tm2_wide_run,
            t.tm2_wide_space,
            t.tv2_size,
            t.tv2_space,
            t.tv2_tm1_enclosure,
            t.tv2_tm2_enclosure,
        ];
        let grid = (t.grid_um / t.db_unit_um).round() as i64;
        for value in rules {
            let units = value / t.db_unit_um;
            assert!(
                (units - units.round()).abs() < 1e-6,
                "{value} um is off the database unit"
            );
            assert_eq!(
                units.round() as i64 % grid,
                0,
                "{value} um is off the {} um grid",
                t.grid_um
            );
        }
    }
}
