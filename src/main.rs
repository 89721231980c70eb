// ---------------------------------------------------------------------------
// main.rs : letloop command line
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use clap::{Args, Parser, Subcommand};

use letloop::analysis::{characterize, corner, kit};
use letloop::report::compare::{self, Netlist};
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
        /// Also write the netlist with the loop-gain bench's probe at Q1's
        /// base, as OUT/loop/NAME.spice
        #[arg(long)]
        loop_probe: bool,
    },
    /// Write a netlist of the block (an extraction) with the loop-gain
    /// bench's probe at Q1's base
    LoopProbe {
        design: PathBuf,
        netlist: PathBuf,
        #[arg(long)]
        out: PathBuf,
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
    /// Set the analysis against ngspice; the Darlington at every corner and
    /// on the extraction with --corners
    Compare(CompareArgs),
    /// Evaluations of one candidate per second: the analysis at every
    /// corner against ngspice's sp deck at every corner, on one thread
    Speed {
        #[arg(default_value = "design/darlington.toml")]
        design: PathBuf,
        #[arg(long, default_value = "signoff/darlington.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// Folder of the kit-made cells, for the drawing of each evaluation
        #[arg(long, default_value = "build/cells")]
        cells: PathBuf,
        /// Kit root (default: $PDK_ROOT)
        #[arg(long)]
        pdk_root: Option<PathBuf>,
        #[arg(long, default_value = "build/speed")]
        work: PathBuf,
        /// Evaluations with the analysis
        #[arg(long, default_value_t = 100)]
        analysis_count: usize,
        /// Evaluations in ngspice
        #[arg(long, default_value_t = 2)]
        spice_count: usize,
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

#[derive(Args)]
struct CompareArgs {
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
    /// Folder of the benches, whose noise and loop-gain decks the
    /// comparison runs
    #[arg(long, default_value = "tb")]
    benches: PathBuf,
    /// Kit root (default: $PDK_ROOT)
    #[arg(long)]
    pdk_root: Option<PathBuf>,
    /// Extraction folder, with the netlist and extractor.txt
    #[arg(long, default_value = "build/pex")]
    pex: PathBuf,
    /// Folder of the kit-made cells, for the wiring estimate
    #[arg(long, default_value = "build/cells")]
    cells: PathBuf,
    /// Compare the Darlington at every corner, on the schematic and on the
    /// extracted netlist
    #[arg(long)]
    corners: bool,
    /// ngspice runs at once
    #[arg(long, default_value_t = 2)]
    jobs: usize,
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
        Command::Compare(args) => run_compare(args),
        Command::Build { design, out, netlist_only, loop_probe } => build(&design, &out, netlist_only, loop_probe),
        Command::LoopProbe { design, netlist, out } => {
            let design = design::load(&design)?;
            let origin = netlist.display().to_string();
            write(&out, &views::probe::insert(&read(&netlist)?, &origin, &design)?)
        }
        Command::Wiring { design, cells, pdk_root, check, pending, work } => {
            use letloop::report::wiring as report;
            let design = design::load(&design)?;
            let stack = views::stack::Stack::for_kit(&kit_root(pdk_root)?)?;
            let wiring = drawn_wiring(&design, &cells, &stack)?;
            let pending_text = read(&pending)?;
            print!("{}", report::table(&wiring, &stack));
            let budgets = report::judge_budgets(report::budgets(&design, &wiring)?, &pending_text);
            print!("{}", report::budget_table(&budgets));

            let mut disputed = budgets.disputed();
            if let Some(extraction) = check {
                disputed.extend(report::check(&design, &wiring, &extraction, &work, &pending_text)?.disputed());
            }
            if !disputed.is_empty() {
                bail!("the wiring and {} disagree on {}", pending.display(), disputed.join(", "));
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
            // the loop-gain bench prints a crossing that is absent as a note
            if bench == "loopgain" {
                for line in measure::loopgain::lines(&dir)? {
                    println!("{line}");
                }
                return Ok(());
            }
            let figures = measure::measure(&bench, &dir)?;
            if figures.is_empty() {
                bail!("bench {bench} gave no figures");
            }
            for (name, value) in figures {
                println!("{name} = {value}");
            }
            Ok(())
        }
        Command::Speed { design, limits, tables, cells, pdk_root, work, analysis_count, spice_count } => {
            let origin = design.display().to_string();
            let design = design::load(&design)?;
            let tables = Tables::read(&tables)?;
            let corners = corner::load(&limits)?;
            let pdk_root = kit_root(pdk_root)?;
            let stack = views::stack::Stack::for_kit(&pdk_root)?;
            let wiring = |candidate: &design::Design| drawn_wiring(candidate, &cells, &stack);
            let options = letloop::report::speed::Options {
                design: &design,
                origin: &origin,
                tables: &tables,
                corners: &corners,
                wiring: &wiring,
                pdk_root,
                work,
                analysis_count,
                spice_count,
            };
            let rates = letloop::report::speed::run(&options)?;
            let cores = std::thread::available_parallelism().map_or(0, |n| n.get());
            println!("one candidate at {} corners on one thread; cores open to this run: {cores}", corners.len());
            println!(
                "analysis, drawn in memory each time: {:>9.3} evaluations/s ({analysis_count} evaluations)",
                rates.analysis_per_s
            );
            println!(
                "analysis, wiring of one drawing:     {:>9.3} evaluations/s ({analysis_count} evaluations)",
                rates.analysis_only_per_s
            );
            println!("ngspice sp on the schematic:         {:>9.3} evaluations/s ({spice_count} evaluations)", rates.spice_per_s);
            println!("ratio, analysis drawn each time to ngspice: {:.0}", rates.ratio());
            println!("ratio, analysis alone to ngspice:           {:.0}", rates.analysis_only_per_s / rates.spice_per_s);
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

fn run_compare(args: CompareArgs) -> Result<()> {
    let tables = Tables::read(&args.tables)?;
    let corner_list = corner::load(&args.limits)?;
    let pending_text = read(&args.pending)?;
    let noise_bench = read(&args.benches.join("noise.sp"))?;
    let loop_bench = read(&args.benches.join("loopgain.sp"))?;
    let pdk_root = kit_root(args.pdk_root)?;

    // the extraction and the wiring that it is predicted with
    let extractor = if args.corners { Some(compare::extractor(&args.pex)?) } else { None };
    let stack = if args.corners { Some(views::stack::Stack::for_kit(&pdk_root)?) } else { None };

    let mut subjects = Vec::new();
    let mut wirings = BTreeMap::new();
    for path in &args.designs {
        let design = design::load(path)?;
        let schematic = views::netlist::write(&design, &path.display().to_string());
        let mut sources = vec![compare::Source {
            netlist: Netlist::Schematic,
            origin: format!("written from {}", path.display()),
            text: schematic,
        }];
        if let (Some(stack), true) = (&stack, design.topology == compare::DARLINGTON) {
            let extracted = args.pex.join(format!("{}.spice", design.name));
            sources.push(compare::Source {
                netlist: Netlist::Extracted,
                origin: extracted.display().to_string(),
                text: read(&extracted)?,
            });
            wirings.insert(design.name.clone(), drawn_wiring(&design, &args.cells, stack)?);
        }
        subjects.push(compare::Subject { design, sources });
    }

    let predict = |design: &design::Design, corner: &corner::Corner| tables.predict(design, corner);
    let darlington = |design: &design::Design, corner: &corner::Corner, netlist: Netlist| match netlist {
        Netlist::Schematic => tables.darlington_at(design, corner, None, false),
        Netlist::Extracted => {
            let wiring = wirings.get(&design.name).with_context(|| format!("{}: no wiring estimate", design.name))?;
            tables.darlington_at(design, corner, Some(wiring), false)
        }
    };
    let options = compare::Options {
        subjects,
        corners: corner_list,
        every_corner: args.corners,
        extractor,
        pending: pending_text,
        work: args.work,
        pdk_root,
        noise_bench,
        loop_bench,
        predict: &predict,
        darlington: &darlington,
        jobs: args.jobs,
    };

    let judgement = compare::compare(&options)?;
    if !judgement.passes() {
        bail!("the comparison and signoff/pending disagree");
    }
    Ok(())
}

/// Wiring of the drawn block, estimated from the routing that the layout
/// view draws.
fn drawn_wiring(design: &design::Design, cells: &Path, stack: &views::stack::Stack) -> Result<letloop::analysis::wiring::Wiring> {
    let (_, routing) = views::layout::draw_routed(design, cells)?;
    views::wiring::estimate(design, &routing, stack)
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

fn build(path: &Path, out: &Path, netlist_only: bool, loop_probe: bool) -> Result<()> {
    let design = design::load(path)?;

    let netlist = views::netlist::write(&design, &path.display().to_string());
    let file = format!("{}.spice", design.name);
    write(&out.join("netlist").join(&file), &netlist)?;
    if loop_probe {
        let origin = format!("the schematic written from {}", path.display());
        write(&out.join("loop").join(&file), &views::probe::insert(&netlist, &origin, &design)?)?;
    }

    if !netlist_only {
        let gds = out.join("gds").join(format!("{}.gds", design.name));
        views::layout::write(&design, &out.join("cells"), &gds)?;
    }
    Ok(())
}
