// ---------------------------------------------------------------------------
// main.rs : letloop command line
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

use letloop::analysis::{characterize, corner, kit};
use letloop::report::compare;
use letloop::report::predict::Tables;
use letloop::{design, measure, views};

#[derive(Parser)]
#[command(name = "letloop", about = "Resistive-feedback wideband amplifier generator")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the schematic netlist and the GDS of a design
    Build {
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Write the netlist only (no PCell cells needed)
        #[arg(long)]
        netlist_only: bool,
    },
    /// Print the npn13G2 Nx values that the layout needs, comma separated
    Cells {
        design: PathBuf,
        /// Print the rhigh sizes instead, as W:L:B in nm
        #[arg(long)]
        rhigh: bool,
    },
    /// Print the inner nets that the layout labels for benches to probe
    Probes { design: PathBuf },
    /// Print a bench's figures from the data its deck wrote
    Measure {
        bench: String,
        /// Run folder (default: $SIGNOFF_DIR)
        #[arg(long)]
        dir: Option<PathBuf>,
    },
    /// Servo loop gain over the block sweep, as a signoff command bench
    ServoMargin,
    /// Run the kit's models in ngspice and write the device tables
    Characterize {
        /// Kit root (default: $PDK_ROOT)
        #[arg(long)]
        pdk_root: Option<PathBuf>,
        #[arg(long, default_value = "tables")]
        out: PathBuf,
        /// Folder for the ngspice run folders
        #[arg(long, default_value = "build/characterize")]
        work: PathBuf,
    },
    /// Set the analysis against ngspice at the typical corner
    Compare {
        /// Descriptions to compare
        #[arg(default_values = ["design/darlington.toml", "design/feedback_stage.toml"])]
        designs: Vec<PathBuf>,
        /// Specification that holds the corners
        #[arg(long, default_value = "signoff/darlington.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "build/compare")]
        work: PathBuf,
        /// Folder of the benches, whose noise deck the comparison runs
        #[arg(long, default_value = "tb")]
        benches: PathBuf,
        /// Kit root (default: $PDK_ROOT)
        #[arg(long)]
        pdk_root: Option<PathBuf>,
        /// Also print S21 and noise figure of the Darlington at every corner
        #[arg(long)]
        corners: bool,
        /// ngspice runs at once for --corners
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
    /// Print the wiring of the drawn block, estimated from its shapes
    Wiring {
        design: PathBuf,
        /// Folder of the kit-made cells
        #[arg(long, default_value = "build/cells")]
        cells: PathBuf,
        /// Kit root (default: $PDK_ROOT)
        #[arg(long)]
        pdk_root: Option<PathBuf>,
        /// Extraction folder to hold the estimate against
        #[arg(long)]
        check: Option<PathBuf>,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder for the ngspice run of the check
        #[arg(long, default_value = "build/wiring")]
        work: PathBuf,
    },
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("letloop: {e:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Compare { designs, limits, tables, pending, work, benches, pdk_root, corners, jobs } => {
            run_compare(&designs, &limits, &tables, &pending, &work, &benches, pdk_root, corners, jobs)
        }
        Command::Build { design, out, netlist_only } => build(&design, &out, netlist_only),
        Command::Wiring { design, cells, pdk_root, check, pending, work } => {
            let design = design::load(&design)?;
            let stack = views::stack::Stack::for_kit(&kit_root(pdk_root)?)?;
            let (_, routing) = views::layout::draw_routed(&design, &cells)?;
            let wiring = views::wiring::estimate(&design, &routing, &stack)?;
            print!("{}", letloop::report::wiring::table(&wiring, &stack));
            if let Some(extraction) = check {
                let pending_text = std::fs::read_to_string(&pending).with_context(|| format!("{}: cannot be read", pending.display()))?;
                let judgement = letloop::report::wiring::check(&design, &wiring, &extraction, &work, &pending_text)?;
                if !judgement.passes() {
                    bail!("the wiring check and signoff/pending disagree");
                }
            }
            Ok(())
        }
        Command::Cells { design, rhigh } => {
            let design = design::load(&design)?;
            let sizes: Vec<String> = if rhigh {
                views::layout::rhigh_sizes(&design).iter().map(|(w, l, b)| format!("{w}:{l}:{b}")).collect()
            } else {
                views::layout::npn_sizes(&design).iter().map(u32::to_string).collect()
            };
            println!("{}", sizes.join(","));
            Ok(())
        }
        Command::Probes { design } => {
            println!("{}", design::load(&design)?.probed_nets().join(" "));
            Ok(())
        }
        Command::Measure { bench, dir } => {
            let dir = match dir {
                Some(d) => d,
                None => PathBuf::from(std::env::var("SIGNOFF_DIR").context("no --dir and SIGNOFF_DIR is not set")?),
            };
            let figures = measure::measure(&bench, &dir)?;
            if figures.is_empty() {
                bail!("bench {bench} gave no figures");
            }
            for (name, value) in figures {
                println!("{name} = {value}");
            }
            Ok(())
        }
        Command::ServoMargin => {
            for (name, value) in measure::servo::run()? {
                println!("{name} = {value}");
            }
            Ok(())
        }
        Command::Characterize { pdk_root, out, work } => {
            let pdk_root = kit_root(pdk_root)?;
            let hbt = out.join(characterize::TABLE);
            write(&hbt, &characterize::hbt_table(&pdk_root, &work)?)?;
            let passives = out.join(letloop::report::predict::PASSIVE_TABLE);
            write(&passives, &kit::passives_table(&pdk_root)?)?;
            println!("wrote {} and {}", hbt.display(), passives.display());
            Ok(())
        }
    }
}

fn kit_root(given: Option<PathBuf>) -> Result<PathBuf> {
    match given {
        Some(root) => Ok(root),
        None => Ok(PathBuf::from(std::env::var("PDK_ROOT").context("no --pdk-root and PDK_ROOT is not set")?)),
    }
}

#[allow(clippy::too_many_arguments)]
fn run_compare(
    designs: &[PathBuf],
    limits: &Path,
    tables: &Path,
    pending: &Path,
    work: &Path,
    benches: &Path,
    pdk_root: Option<PathBuf>,
    corners: bool,
    jobs: usize,
) -> Result<()> {
    let tables = Tables::read(tables)?;
    let corner_list = corner::load(limits)?;
    let pending_text = std::fs::read_to_string(pending).with_context(|| format!("{}: cannot be read", pending.display()))?;
    let noise = benches.join("noise.sp");
    let noise_bench = std::fs::read_to_string(&noise).with_context(|| format!("{}: cannot be read", noise.display()))?;

    let mut subjects = Vec::new();
    for path in designs {
        let design = design::load(path)?;
        let netlist = views::netlist::write(&design, &path.display().to_string());
        subjects.push(compare::Subject { design, netlist });
    }

    let predict = |design: &design::Design, corner: &corner::Corner| tables.predict(design, corner);
    let options = compare::Options {
        subjects,
        corners: corner_list,
        pending: pending_text,
        work: work.to_path_buf(),
        pdk_root: kit_root(pdk_root)?,
        noise_bench,
        predict: &predict,
    };

    let judgement = compare::compare(&options)?;

    if corners {
        for darlington in options.subjects.iter().filter(|s| s.design.topology == "darlington") {
            println!();
            let figures = |corner: &corner::Corner| -> Result<(f64, f64)> {
                let analysis = tables.darlington(&darlington.design, corner, &Default::default())?;
                Ok((analysis.prediction().s21_db, analysis.noise_figure_db()?))
            };
            compare::corners(&options, darlington, &figures, jobs)?;
        }
    }

    if !judgement.passes() {
        bail!("the comparison and signoff/pending disagree");
    }
    Ok(())
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

fn build(path: &Path, out: &Path, netlist_only: bool) -> Result<()> {
    let design = design::load(path)?;

    let netlist = views::netlist::write(&design, &path.display().to_string());
    write(&out.join("netlist").join(format!("{}.spice", design.name)), &netlist)?;

    if !netlist_only {
        let gds = out.join("gds").join(format!("{}.gds", design.name));
        views::layout::write(&design, &out.join("cells"), &gds)?;
    }
    Ok(())
}
