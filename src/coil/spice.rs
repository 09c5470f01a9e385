//! The inductor3 model in SPICE, and the coil's own extracted netlist.

use super::geometry::Drawing;
use super::model::{
    self, Sizes, AREA_FACTOR, BAND, COUPLING, CROWDING, EPSILON0, MU0, ONSET, PERIMETER, SIDE_INNER, SIDE_PAIR,
    SILICON_PERMITTIVITY, SKIN, SUBSTRATE,
};
use super::views::{self, GENERATOR};
use crate::tech::Tech;

pub const MODEL_GENERATOR: &str = "luncoil model";

/// Parameters skin2, skin1, crowd and band (each with the suffix) at the given
/// sheet resistances and frequency, as SPICE expressions. The band factor takes
/// TopMetal2 at 27 C, because ngspice drops an inductor whose value reaches
/// temper through a .param.
fn loss_factors(
    tech: &Tech,
    suffix: &str,
    topmetal2: &str,
    topmetal1: &str,
    frequency: &str,
    band_sheet: &str,
) -> String {
    let [c1, c2, c3, c4] = SKIN;
    let [a, b, c, e] = CROWDING;
    let [ba, bb, bc, be, bg] = BAND;
    let pi = std::f64::consts::PI;
    let skin = |metal: u32, sheet: &str, thickness: f64| {
        format!(
            ".param z{metal}{suffix} = {{{pi}*{frequency}*{MU0:e}*wu*1e-6/{sheet}}}\n\
             .param skin{metal}{suffix} = {{1 + pwr(z{metal}{suffix}, 2)/({c1} + {c2}*pwr(z{metal}{suffix}, {c3})*pwr(wu/{thickness}, {c4}))}}"
        )
    };
    format!(
        "{}\n{}\n\
         .param xcrowd{suffix} = {{{frequency}*2*{pi}*{MU0:e}*wu*wu*1e-6/({ONSET}*{topmetal2}*(wu + su))}}\n\
         .param crowd{suffix} = {{1 + {a}*pwr(n - 1, {b})*pwr(wu/r, {e})*pwr(xcrowd{suffix}, 2)/(1 + {c}*pwr(xcrowd{suffix}, 2))}}\n\
         .param xband{suffix} = {{{frequency}*2*{pi}*{MU0:e}*wu*wu*1e-6/({ONSET}*{band_sheet}*(wu + su))}}\n\
         .param band{suffix} = {{1 - {ba}*pwr(wu/pitch, {bb})*pwr(wu/du, {be})*pwr(n, {bg})*pwr(xband{suffix}, 2)/(1 + {bc}*pwr(xband{suffix}, 2))}}",
        skin(2, topmetal2, tech.tm2_thickness_um),
        skin(1, topmetal1, tech.tm1_thickness_um),
    )
}

/// The inductor3 subcircuit: w, s, d and nr_r as the kit's deck reads them.
///
/// Every number comes from luncoil's model and tech table, so the SPICE and the
/// Rust model compute the same figures.
pub fn inductor3(tech: &Tech) -> String {
    let [ka, kb, kc, kd, ke] = COUPLING;
    let oxide = tech.oxide_permittivity * EPSILON0;
    let fringe2 = model::fringe(tech.tm2_thickness_um, tech.tm2_height_um);
    let fringe1 = model::fringe(tech.tm1_thickness_um, tech.tm1_height_um);
    let enclosure = tech.tv2_tm1_enclosure.max(tech.tv2_tm2_enclosure);
    let margin = tech.ind_margin_um;
    let crossing = |k: u32| {
        format!(
            ".param cross{k} = {{n > {next} ? pwr(1 - ((n - {next})*a0 - pitch*(n*(n - 1) - {k}*{next})/2)/centres, 2) : 0}}",
            next = k + 1
        )
    };
    let crossings: Vec<String> = (0..4).map(crossing).collect();
    let side = |k: u32| {
        format!(
            ".param side{k} = {{n > {next} ? ({PERIMETER}*(a0 - {k}*pitch - pitch/2))*(pwr(({next}*a0 - pitch*{pairs})/centres, 2) + pwr(({next}*a0 - pitch*{pairs} - pitch/2)/centres, 2))/2 : 0}}",
            next = k + 1,
            pairs = k * (k + 1) / 2
        )
    };
    let sides: Vec<String> = (0..4).map(side).collect();
    let t = tech.tm2_thickness_um;
    let typical2 = format!("{}e-3", tech.tm2_sheet_mohm);
    let typical1 = format!("{}e-3", tech.tm1_sheet_mohm);
    let [pa, pb, pc, pe] = SIDE_PAIR;
    let [ia, ib, ic, ie] = SIDE_INNER;

    format!(
        "\
* inductor3, luncoil's own model of its centre-tapped coil, written by {MODEL_GENERATOR}
* Needs the global parameters coil_rsh_tm2 and coil_rsh_tm1 (ohm per square at
* 27 C) and the shipped coil's card (card_*). l0 is the inductance from LA to LB
* at low frequency, which luncoil sums over the coil's path and writes on every
* instance. l0, the loss and the shunt part end at the IND edge; the leads from
* there to the cell's pins are not in the model. The loss follows .temp from 27 C,
* and f0 is the frequency of the skin, crowding and band factors.
.subckt inductor3 LA LC LB B w=10u s=2u d=106u nr_r=2 l0=0 shunt=1 f0=3.6g

* sizes in um
.param wu = {{w*1e6}}
.param su = {{s*1e6}}
.param du = {{d*1e6}}
.param n = {{nr_r}}
.param pitch = {{wu + su}}
.param r = {{du/2 + (n - 1)*su + n*wu}}
.param a0 = {{r - wu/2}}
.param ainner = {{a0 - (n - 1)*pitch}}
.param centres = {{n*a0 - pitch*n*(n - 1)/2}}
.param kfit = {{{ka} + {kb}*(floor(n/2)*2 == n) + {kc}*n + {kd}*pitch/r + {ke}*sqrt(su/wu)}}
.param card = {{abs(w - card_w) < 1e-9 && abs(s - card_s) < 1e-9 && abs(d - card_d) < 1e-9 && abs(nr_r - card_nr) < 0.5}}

* path from LA to LB in um
.param end = {{wu/sqrt(2) + su*(sqrt(2) - 0.5)}}
.param diag = {{(sqrt(2) - 1)*pitch}}
.param lc = {{n < 3 ? pitch : max(pitch, end + 1.5*wu + {tm1_space})}}
.param tm2len = {{{PERIMETER}*centres - 2*lc + (n - 1)*(diag - 2*end - wu)}}
.param tm1len = {{(n - 1)*(2*end + wu + diag) + 2*(r + {margin} - ainner)}}
.param taplen = {{wu/2 + {margin}}}
.param across = {{max(1, floor((wu - {twice_enclosure} + {via_space})/({via_size} + {via_space})))}}
.param rvias = {{2*n*{tv2}/(across*across)}}

* loss at f0: each metal's sheet resistance at .temp, the skin effect of a
* strip alone and the crowding by the neighbouring windings
.param rsh2 = {{coil_rsh_tm2*(1 + {tc2}*(temper - 27))}}
.param rsh1 = {{coil_rsh_tm1*(1 + {tc1}*(temper - 27))}}
{factors}

* The shipped coil's card holds Rs and L of the filament solve at the typical
* corner at three frequencies. Their ratio to the model's there, taken linearly
* between them and held beyond, scales the model at every corner.
{card_factors}
.param ratio1 = {{card_rs1/(({typical2}*tm2len*skin2t1 + {typical1}*tm1len*skin1t1)*crowdt1/wu + rvias)}}
.param ratio2 = {{card_rs2/(({typical2}*tm2len*skin2t2 + {typical1}*tm1len*skin1t2)*crowdt2/wu + rvias)}}
.param ratio3 = {{card_rs3/(({typical2}*tm2len*skin2t3 + {typical1}*tm1len*skin1t3)*crowdt3/wu + rvias)}}
.param fc = {{min(max(f0, card_f1), card_f3)}}
.param scale = {{card ? (fc < card_f2 ? ratio1 + (ratio2 - ratio1)*(fc - card_f1)/(card_f2 - card_f1) : ratio2 + (ratio3 - ratio2)*(fc - card_f2)/(card_f3 - card_f2)) : 1}}

* inductance at f0: l0, or the card's filament L1, L2 and k, times the band
* factor, and for the card scaled to the solve's L at the card's frequencies as Rs is
.param cardl = {{card_l1 + card_l2 + 2*card_k*sqrt(card_l1*card_l2)}}
.param lratio1 = {{card_ls1/(cardl*bandt1)}}
.param lratio2 = {{card_ls2/(cardl*bandt2)}}
.param lratio3 = {{card_ls3/(cardl*bandt3)}}
.param lscale = {{fc < card_f2 ? lratio1 + (lratio2 - lratio1)*(fc - card_f1)/(card_f2 - card_f1) : lratio2 + (lratio3 - lratio2)*(fc - card_f2)/(card_f3 - card_f2)}}
.param l1 = {{card ? card_l1*lscale*band : l0*band/(2*(1 + kfit))}}
.param l2 = {{card ? card_l2*lscale*band : l1}}
.param kk = {{card ? card_k : kfit}}

* shunt part: metal area, fringe, crossings and the substrate under the metal
.param area2 = {{(tm2len + taplen)*wu}}
.param area1 = {{tm1len*wu - 2*(n - 1)*wu*wu - 2*((n - 1)*wu*wu + wu*wu/2)}}
.param edges = {{{PERIMETER}*(r + du/2)}}
.param facing = {{{PERIMETER}*((n - 1)*(2*a0 - wu - su) - pitch*(n - 1)*(n - 2))}}
.param cox = {{{oxide:e}*1e-6*({area_factor}*(area2/{h2} + area1/{h1}) + {fringe2}*(edges + facing*su/(su + {h2})) + {fringe1}*2*area1/wu)}}
{crossings}
{sides}

* side capacitance per um of run over oxide in place of the silicon: two windings
* alone (K(k')/K(k)) and an inner gap of a row (K(k)/K(k')), by Hilberg's forms
.param kpair = {{su/(su + 2*(wu + {pe}*{t}))}}
.param qpair = {{pwr(1 - kpair*kpair, 0.25)}}
.param rpair = {{kpair <= sqrt(0.5) ? ln(2*(1 + qpair)/(1 - qpair))/{pi} : {pi}/ln(2*(1 + sqrt(kpair))/(1 - sqrt(kpair)))}}
.param kinner = {{sin({pi}*(wu + {ie}*{t})/(2*(wu + {ie}*{t} + su)))}}
.param qinner = {{pwr(1 - kinner*kinner, 0.25)}}
.param rinner = {{kinner <= sqrt(0.5) ? {pi}/ln(2*(1 + qinner)/(1 - qinner)) : ln(2*(1 + sqrt(kinner))/(1 - sqrt(kinner)))/{pi}}}
.param cpair = {{{pa}*{t}/su + ({pb} + {pc}*ln(su/{t}))*rpair}}
.param cinner = {{{ia}*{t}/su + ({ib} + {ic}*ln(su/{t}))*rinner}}
.param cside = {{{eps0:e}*1e-6*(cinner + (cpair - cinner)/max(n - 1, 1))}}

* each lead at the full half swing among windings that average the tap's, a pitch away
.param leads = {{2*(r + {margin} - ainner)*0.25*2*{pi}*{oxide:e}*1e-6/ln(4*pitch/(wu + {t}))}}
.param cp = {{{overlap:e}*wu*wu*1e-6*(cross0 + cross1 + cross2 + cross3 + 0.5*(n - 1)) + cside*(side0 + side1 + side2 + side3) + leads}}
.param radius = {{sqrt((area2 + area1)/{pi})*1e-6}}
.param rsub = {{{resistivity}/(4*radius)}}
.param csub = {{{silicon:e}*4*radius}}

* the ends' share: what the opposite-half neighbours leave of the field in the
* silicon, through a short lateral path; LC takes the rest
.param coxe = {{min({oxide:e}*1e-6*{sub_a}*{PERIMETER}*centres*pwr(wu/{h2}, 4/3)*exp(su/{h2})/(n + 2)*r*r/(r*r + pwr({sub_b}*{h2}, 2)), cox/4)}}
.param re = {{{sub_c:e}*sqrt(pitch/{h2})/coxe}}
.param ce = {{{silicon:e}*{resistivity}/re}}
.param share = {{coxe/cox}}

* series branch, the halves coupled with their dots at LA and at the centre
L1 LA 1 {{l1}}
R1 1 2 {{scale*coil_rsh_tm2*tm2len/wu/2*skin2*crowd}} tc1={tc2}
R2 2 3 {{scale*coil_rsh_tm1*tm1len/wu/2*skin1*crowd}} tc1={tc1}
R3 3 c {{scale*rvias/2}}
L2 4 LB {{l2}}
R4 c 5 {{scale*coil_rsh_tm2*tm2len/wu/2*skin2*crowd}} tc1={tc2}
R5 5 6 {{scale*coil_rsh_tm1*tm1len/wu/2*skin1*crowd}} tc1={tc1}
R6 6 4 {{scale*rvias/2}}
K1 L1 L2 {{kk}}
R7 c LC {{coil_rsh_tm2*taplen/wu*skin2}} tc1={tc2}

* shunt branch, dropped with shunt=0
C1 LA LB {{shunt*cp}}
C2 LA 7 {{shunt*coxe}}
R8 7 B {{re}}
C3 7 B {{shunt*ce}}
C4 LC 8 {{shunt*cox*(1 - 2*share)}}
R9 8 B {{rsub/(1 - 2*share)}}
C5 8 B {{shunt*csub*(1 - 2*share)}}
C6 LB 9 {{shunt*coxe}}
R10 9 B {{re}}
C7 9 B {{shunt*ce}}
.ends inductor3
",
        tm1_space = tech.tm1_min_space,
        twice_enclosure = 2.0 * enclosure,
        via_space = tech.tv2_space,
        via_size = tech.tv2_size,
        tv2 = tech.tv2_ohm,
        factors = loss_factors(tech, "", "rsh2", "rsh1", "f0", "coil_rsh_tm2"),
        card_factors = (1..=3)
            .map(|index| loss_factors(
                tech,
                &format!("t{index}"),
                &typical2,
                &typical1,
                &format!("card_f{index}"),
                &typical2
            ))
            .collect::<Vec<_>>()
            .join("\n"),
        typical2 = typical2,
        typical1 = typical1,
        pi = std::f64::consts::PI,
        eps0 = EPSILON0,
        area_factor = AREA_FACTOR,
        h2 = tech.tm2_height_um,
        h1 = tech.tm1_height_um,
        overlap = oxide / tech.tm1_tm2_oxide_um,
        resistivity = tech.substrate_ohm_cm * 1e-2,
        silicon = SILICON_PERMITTIVITY * EPSILON0,
        tc2 = tech.tm2_tc1_per_k,
        tc1 = tech.tm1_tc1_per_k,
        crossings = crossings.join("\n"),
        sides = sides.join("\n"),
        sub_a = SUBSTRATE[0],
        sub_b = SUBSTRATE[1],
        sub_c = SUBSTRATE[2],
    )
}

fn value(number: f64) -> String {
    format!("{number:.6e}")
}

/// The coil's own extraction: the inductor3 without its shunt part, and that part
/// written out as elements, so that the spiral's capacitance is counted once.
pub fn extracted(drawing: &Drawing, tech: &Tech, source: &str) -> String {
    let deck = drawing.deck;
    let shunt = model::shunt(Sizes::from(deck), tech);
    let mut lines = vec![
        format!("* {}, extracted by {GENERATOR} from {source}", drawing.name),
        format!(".subckt {} LA LC LB B", drawing.name),
        format!("{} shunt=0", views::instance(drawing, tech)),
        format!("Cp LA LB {}", value(shunt.cp)),
    ];
    for (number, (port, branch)) in shunt.branches().iter().enumerate() {
        let node = format!("sub{}", number + 1);
        lines.push(format!("Cox{} {port} {node} {}", number + 1, value(branch.cox)));
        lines.push(format!("Rsub{} {node} B {}", number + 1, value(branch.r)));
        lines.push(format!("Csub{} {node} B {}", number + 1, value(branch.c)));
    }
    lines.push(format!(".ends {}", drawing.name));
    lines.join("\n") + "\n"
}
