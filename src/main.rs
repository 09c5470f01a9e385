use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use luncoil::coil::{self, views};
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
    },
    /// Print the sizes that the kit's LVS deck measures on the coil
    Sizes { description: PathBuf },
    /// Compare the coil's sizes with a netlist that the kit's LVS deck extracted from its GDS
    DeckCheck { description: PathBuf, netlist: PathBuf },
}

fn drawn(description: &Path) -> Result<(&'static tech::Tech, coil::Drawing), String> {
    let coil = spec::read(description).map_err(|problem| problem.to_string())?;
    let tech = tech::lookup(&coil.kit).expect("kit checked when read");
    let drawing = coil::draw(&coil, tech).map_err(|problem| problem.to_string())?;
    Ok((tech, drawing))
}

fn draw(description: &Path, folders: [&Path; 3]) -> Result<(), String> {
    let (tech, drawing) = drawn(description)?;

    // every view is made before any file is written
    let source = description.display().to_string();
    let lef = views::lef_text(&drawing, tech, &source)?;
    let spice = views::spice(&drawing, &source);
    let gds = views::gds(&drawing);

    let [gds_path, lef_path, spice_path] = views::paths(folders, &drawing.name);
    for path in [&gds_path, &lef_path, &spice_path] {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|problem| format!("{}: {problem}", folder.display()))?;
        }
    }
    gds.save(&gds_path)
        .map_err(|problem| format!("{}: {problem:?}", gds_path.display()))?;
    std::fs::write(&lef_path, lef).map_err(|problem| format!("{}: {problem}", lef_path.display()))?;
    std::fs::write(&spice_path, spice).map_err(|problem| format!("{}: {problem}", spice_path.display()))?;
    for path in [&gds_path, &lef_path, &spice_path] {
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn sizes(description: &Path) -> Result<(), String> {
    let (_, drawing) = drawn(description)?;
    let deck = drawing.deck;
    println!(
        "w = {}\ns = {}\nd = {}\nnr_r = {}",
        deck.w_um, deck.s_um, deck.d_um, deck.nr_r
    );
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

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Draw {
            description,
            gds,
            lef,
            cells,
        } => draw(description, [gds, lef, cells]),
        Command::Sizes { description } => sizes(description),
        Command::DeckCheck { description, netlist } => deck_check(description, netlist),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(problem) => {
            eprintln!("luncoil: {problem}");
            ExitCode::FAILURE
        }
    }
}
