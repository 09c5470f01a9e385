use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use luncoil::coil::{self, model, views};
use luncoil::sizing::{anneal, cost, description, devices, report};
use luncoil::{spec, tech};

#[derive(Parser)]
#[command(
    name = "luncoil",
    about = "Sizes an LC-VCO on IHP SG13G2 with the spiral that it draws"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw a coil description: GDS, LEF and SPICE schematic
    Draw {
        description: PathBuf,
        /// folder for the GDS
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        /// folder for the LEF
        #[arg(long, default_value = "lef")]
        lef: PathBuf,
        /// folder for the SPICE schematic
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        /// folder for the coil's own extracted netlist
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
    },
    /// Print the sizes that the kit's LVS deck measures on the coil
    Sizes {
        description: PathBuf,
        /// as the parameters of the shipped coil's model card
        #[arg(long)]
        card: bool,
    },
    /// Print the model's figures for the coil
    Values { description: PathBuf },
    /// Write the inductor3 model
    Model {
        #[arg(long, default_value = "models/inductor3.spice")]
        out: PathBuf,
    },
    /// Compare the coil's sizes with a netlist that the kit's LVS deck extracted from its GDS
    DeckCheck { description: PathBuf, netlist: PathBuf },
    /// Size the coil and core of a VCO description on the first-order model
    Size {
        description: PathBuf,
        /// the sized description; by default beside the description as NAME.sized.toml
        #[arg(long)]
        out: Option<PathBuf>,
        /// parallel workers; the result does not depend on them
        #[arg(long)]
        workers: Option<usize>,
        /// evaluations in all, in place of the description's
        #[arg(long)]
        evaluations: Option<usize>,
    },
    /// Print the first-order predictions of a sized description
    Predict { description: PathBuf },
    /// Print the terms of equations 1 to 6 for each line of a CSV of inputs
    Equations { points: PathBuf },
}

/// The coil of a coil description, or of a sized VCO description.
fn coil_of(path: &Path) -> Result<spec::CoilDescription, String> {
    let text =
        std::fs::read_to_string(path).map_err(|problem| format!("file: cannot read {}: {problem}", path.display()))?;
    if !description::is_vco(&text) {
        return spec::parse(&text).map_err(|problem| problem.to_string());
    }
    let vco = description::parse(&text).map_err(|problem| problem.to_string())?;
    match (&vco.sized, &vco.coil_name) {
        (Some(values), Some(name)) => Ok(vco.coil(values, name)),
        _ => Err("coil: missing table; size the description first (luncoil size)".to_string()),
    }
}

fn drawn(description: &Path) -> Result<(&'static tech::Tech, coil::Drawing), String> {
    let coil = coil_of(description)?;
    let tech = tech::lookup(&coil.kit).expect("kit checked when read");
    let drawing = coil::draw(&coil, tech).map_err(|problem| problem.to_string())?;
    Ok((tech, drawing))
}

fn draw(description: &Path, folders: [&Path; 4]) -> Result<(), String> {
    let (tech, drawing) = drawn(description)?;

    // every view is made before any file is written
    let source = description.display().to_string();
    let lef = views::lef_text(&drawing, tech, &source)?;
    let spice = views::spice(&drawing, tech, &source);
    let extracted = coil::spice::extracted(&drawing, tech, &source);
    let gds = views::gds(&drawing);

    let [gds_path, lef_path, spice_path, extracted_path] = views::paths(folders, &drawing.name);
    for path in [&gds_path, &lef_path, &spice_path, &extracted_path] {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|problem| format!("{}: {problem}", folder.display()))?;
        }
    }
    gds.save(&gds_path)
        .map_err(|problem| format!("{}: {problem:?}", gds_path.display()))?;
    std::fs::write(&lef_path, lef).map_err(|problem| format!("{}: {problem}", lef_path.display()))?;
    std::fs::write(&spice_path, spice).map_err(|problem| format!("{}: {problem}", spice_path.display()))?;
    std::fs::write(&extracted_path, extracted).map_err(|problem| format!("{}: {problem}", extracted_path.display()))?;
    for path in [&gds_path, &lef_path, &spice_path, &extracted_path] {
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn sizes(description: &Path, card: bool) -> Result<(), String> {
    let (_, drawing) = drawn(description)?;
    let deck = drawing.deck;
    if card {
        println!("* sizes of {} by luncoil sizes --card", description.display());
        println!(
            ".param card_w={}u card_s={}u card_d={}u card_nr={}",
            deck.w_um, deck.s_um, deck.d_um, deck.nr_r
        );
        return Ok(());
    }
    println!(
        "w = {}\ns = {}\nd = {}\nnr_r = {}",
        deck.w_um, deck.s_um, deck.d_um, deck.nr_r
    );
    Ok(())
}

fn values(description: &Path) -> Result<(), String> {
    let (tech, drawing) = drawn(description)?;
    let sizes = model::Sizes::from(drawing.deck);
    let inductance = model::inductance(sizes, tech);
    let typical = model::Corner::typical(tech);
    let resistance = model::series(sizes, tech, typical, 0.0);
    let shunt = model::shunt(sizes, tech);
    let lines = [
        ("l_path_nh", model::path_sum(sizes, tech) * 1e9),
        ("correction", model::correction(sizes)),
        ("l_total_nh", inductance.total * 1e9),
        ("l_half_nh", inductance.half * 1e9),
        ("k", inductance.coupling),
        ("rs_dc_ohm", resistance.total()),
        ("plate_ff", model::plate(sizes, tech) * 1e15),
        ("cox_ff", shunt.cox * 1e15),
        ("cp_ff", shunt.cp * 1e15),
        ("rsub_ohm", shunt.rsub),
        ("csub_ff", shunt.csub * 1e15),
        ("end_cox_ff", shunt.end.cox * 1e15),
        ("end_r_ohm", shunt.end.r),
        ("end_c_ff", shunt.end.c * 1e15),
    ];
    for (name, value) in lines {
        println!("{name} = {value:.4}");
    }
    for frequency in [3.15e9, 3.6e9, 4.05e9] {
        let tag = format!("{:.2}ghz", frequency / 1e9);
        let rs = model::series(sizes, tech, typical, frequency).total();
        println!("rs_{tag}_ohm = {rs:.4}");
        let inductance = model::inductance_at(sizes, tech, typical, frequency).total;
        println!("l_{tag}_nh = {:.4}", inductance * 1e9);
        println!("q_{tag} = {:.4}", model::quality(sizes, tech, typical, frequency));
    }
    Ok(())
}

fn write_model(out: &Path) -> Result<(), String> {
    let tech = tech::lookup("ihp-sg13g2").expect("the kit of the model");
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder).map_err(|problem| format!("{}: {problem}", folder.display()))?;
    }
    std::fs::write(out, coil::spice::inductor3(tech)).map_err(|problem| format!("{}: {problem}", out.display()))?;
    println!("wrote {}", out.display());
    Ok(())
}

fn deck_check(description: &Path, netlist: &Path) -> Result<(), String> {
    let (_, drawing) = drawn(description)?;
    let text = std::fs::read_to_string(netlist).map_err(|problem| format!("{}: {problem}", netlist.display()))?;
    let lines =
        coil::deck::differences(&drawing.deck, &text).map_err(|problem| format!("{}: {problem}", netlist.display()))?;
    if !lines.is_empty() {
        return Err(format!("{}: {}", drawing.name, lines.join("; ")));
    }
    let deck = drawing.deck;
    println!(
        "{}: w {} s {} d {} nr_r {} as the deck extracted",
        drawing.name, deck.w_um, deck.s_um, deck.d_um, deck.nr_r
    );
    Ok(())
}

fn size(path: &Path, out: Option<&Path>, workers: Option<usize>, evaluations: Option<usize>) -> Result<(), String> {
    let original =
        std::fs::read_to_string(path).map_err(|problem| format!("file: cannot read {}: {problem}", path.display()))?;
    let vco = description::parse(&original).map_err(|problem| problem.to_string())?;
    let tables = devices::committed()?;
    let context = cost::Context::new(&vco, &tables)?;
    let stem = path
        .file_stem()
        .and_then(|stem| stem.to_str())
        .unwrap_or("vco")
        .trim_end_matches(".sized");
    let out = out
        .map(Path::to_path_buf)
        .unwrap_or_else(|| path.with_file_name(format!("{stem}.sized.toml")));

    let mut schedule = vco.schedule.clone();
    if let Some(count) = evaluations {
        schedule.evaluations = count;
    }
    let workers = workers.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |count| count.get()));
    let progress = std::io::IsTerminal::is_terminal(&std::io::stderr());
    let started = std::time::Instant::now();
    let outcome = anneal::anneal(&vco.variables, &vco.start, &schedule, workers, progress, |values| {
        cost::cost(&context, values)
    })?;
    let seconds = started.elapsed().as_secs_f64();

    let prediction = cost::predict(&context, &outcome.best).ok_or("the best candidate can't be built")?;
    let command = if evaluations.is_some() {
        format!("luncoil size {} --evaluations {}", path.display(), schedule.evaluations)
    } else {
        format!("luncoil size {}", path.display())
    };
    let coil_name = format!("coil_{stem}");
    let text = description::sized_text(&vco, &original, &command, &outcome.best, &coil_name);
    description::parse(&text).map_err(|problem| format!("the sized description does not read back: {problem}"))?;
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder).map_err(|problem| format!("{}: {problem}", folder.display()))?;
    }
    std::fs::write(&out, &text).map_err(|problem| format!("{}: {problem}", out.display()))?;

    println!("{}", report::rows(&prediction));
    println!("{}", report::bands(&prediction, &vco));
    println!(
        "{} evaluations ({} accepted, {} re-annealings) in {seconds:.1} s on {workers} workers, {:.0} a second",
        outcome.evaluations,
        outcome.accepted,
        outcome.reanneals,
        outcome.evaluations as f64 / seconds
    );
    println!("wrote {}", out.display());
    Ok(())
}

fn predict(path: &Path) -> Result<(), String> {
    let vco = description::read(path).map_err(|problem| problem.to_string())?;
    let values = vco
        .sized
        .clone()
        .ok_or("coil: missing table; size the description first (luncoil size)")?;
    let tables = devices::committed()?;
    let context = cost::Context::new(&vco, &tables)?;
    let prediction = cost::predict(&context, &values).ok_or("the sized design can't be built")?;
    println!("{}", report::rows(&prediction));
    println!("{}", report::bands(&prediction, &vco));
    Ok(())
}

// inputs of the equations, in this order
const EQUATION_INPUTS: &str =
    "rs,r_diodes,r_gate,safety,frequency,inductance,vdd,coupling,celsius,noise_factor,offset,swing,c_diode";

fn equations(points: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(points).map_err(|problem| format!("{}: {problem}", points.display()))?;
    let mut lines = text.lines();
    if lines.next() != Some(EQUATION_INPUTS) {
        return Err(format!("{}: the header must be {EQUATION_INPUTS}", points.display()));
    }
    println!("r_eff,g_m,bias,power,phase_noise,tuning");
    let mut count = 0;
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split(',')
            .map(|field| field.trim().parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .filter(|values| values.len() == 13)
            .ok_or_else(|| format!("{} line {}: not 13 numbers", points.display(), index + 2))?;
        let [
            rs,
            r_diodes,
            r_gate,
            safety,
            frequency,
            inductance,
            vdd,
            coupling,
            celsius,
            noise_factor,
            offset,
            swing,
            c_diode,
        ] = values[..]
        else {
            unreachable!()
        };
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let r_eff = cost::effective_resistance(rs, r_diodes, r_gate);
        let g_m = cost::transconductance(safety, r_eff, omega, inductance);
        let bias = cost::pair_current(g_m, coupling, cost::thermal_voltage(celsius));
        let power = cost::power(vdd, bias);
        let noise = cost::phase_noise(celsius + 273.15, r_eff, noise_factor, frequency, offset, swing);
        let tuning = cost::tuning(c_diode, omega, inductance);
        println!("{r_eff:e},{g_m:e},{bias:e},{power:e},{noise:e},{tuning:e}");
        count += 1;
    }
    if count == 0 {
        return Err(format!("{}: no points", points.display()));
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Draw {
            description,
            gds,
            lef,
            cells,
            extracted,
        } => draw(description, [gds, lef, cells, extracted]),
        Command::Sizes { description, card } => sizes(description, *card),
        Command::Values { description } => values(description),
        Command::Model { out } => write_model(out),
        Command::DeckCheck { description, netlist } => deck_check(description, netlist),
        Command::Size {
            description,
            out,
            workers,
            evaluations,
        } => size(description, out.as_deref(), *workers, *evaluations),
        Command::Predict { description } => predict(description),
        Command::Equations { points } => equations(points),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(problem) => {
            eprintln!("luncoil: {problem}");
            ExitCode::FAILURE
        }
    }
}
