// ---------------------------------------------------------------------------
// compare.rs : predicted figures against ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};

use crate::analysis::corner::Corner;
use crate::analysis::prediction::Prediction;
use crate::analysis::twoport::{db, input_resistance, output_resistance, Z0_OHM};
use crate::measure::data::Table;
use crate::measure::noise::noise_figure_db;
use crate::measure::sp::{Sweep, REFERENCE_HZ};

pub const GAIN_LIMIT_DB: f64 = 1.0;
pub const RELATIVE_LIMIT: f64 = 0.20;
pub const PENDING_PREFIX: &str = "letloop:compare:";

// ---------------------------------------------------------------------------
// Figures and the judge
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    S21,
    Rin,
    Rout,
    Bandwidth,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::S21, Figure::Rin, Figure::Rout, Figure::Bandwidth];

    pub fn key(self) -> &'static str {
        match self {
            Figure::S21 => "s21_1g",
            Figure::Rin => "rin_1g",
            Figure::Rout => "rout_1g",
            Figure::Bandwidth => "bw_3db",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Figure::S21 => "dB",
            Figure::Rin | Figure::Rout => "ohm",
            Figure::Bandwidth => "GHz",
        }
    }

    fn of(self, prediction: &Prediction) -> f64 {
        match self {
            Figure::S21 => prediction.s21_db,
            Figure::Rin => prediction.rin_ohm,
            Figure::Rout => prediction.rout_ohm,
            Figure::Bandwidth => prediction.bw_hz / 1e9,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub design: String,
    pub figure: Figure,
    pub predicted: f64,
    pub simulated: f64,
}

impl Comparison {
    pub fn key(&self) -> String {
        format!("{PENDING_PREFIX}{}:{}", self.design, self.figure.key())
    }

    /// Disagreement as a share of the allowance: 1 dB for gain, 20 percent
    /// of the simulated value for the rest. Above 1 is a miss.
    pub fn excess(&self) -> f64 {
        if !(self.predicted.is_finite() && self.simulated.is_finite()) {
            return f64::INFINITY;
        }
        match self.figure {
            Figure::S21 => (self.predicted - self.simulated).abs() / GAIN_LIMIT_DB,
            _ => (self.predicted - self.simulated).abs() / (RELATIVE_LIMIT * self.simulated.abs()),
        }
    }

    pub fn misses(&self) -> bool {
        !(self.excess() <= 1.0)
    }

    pub fn difference(&self) -> String {
        match self.figure {
            Figure::S21 => format!("{:+.2} dB", self.predicted - self.simulated),
            _ => format!("{:+.1} %", 100.0 * (self.predicted / self.simulated - 1.0)),
        }
    }

    /// The pending row that a miss needs, with both figures.
    pub fn pending_row(&self, corner: &str) -> String {
        let predicted = if self.predicted.is_finite() {
            format!("{} {}", significant(self.predicted), self.figure.unit())
        } else {
            "none".to_string()
        };
        format!(
            "{:<36} predicted {predicted}, simulated {} {} ({corner}, schematic netlist)",
            self.key(),
            significant(self.simulated),
            self.figure.unit()
        )
    }
}

/// Rows of one design. A design that the analysis cannot predict gives a
/// row for every figure with no predicted value, so every one misses.
pub fn comparisons(design: &str, prediction: Option<&Prediction>, simulated: &Simulated) -> Vec<Comparison> {
    Figure::ALL
        .iter()
        .map(|&figure| Comparison {
            design: design.to_string(),
            figure,
            predicted: prediction.map_or(f64::NAN, |p| figure.of(p)),
            simulated: figure.of(&simulated.figures),
        })
        .collect()
}

fn significant(value: f64) -> String {
    if value.abs() >= 100.0 {
        format!("{value:.0}")
    } else if value.abs() >= 10.0 {
        format!("{value:.1}")
    } else {
        format!("{value:.2}")
    }
}

/// Keys of the rows of signoff/pending that belong to the comparison.
pub fn pending_keys(text: &str) -> BTreeSet<String> {
    text.lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with(PENDING_PREFIX))
        .map(str::to_owned)
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Judgement {
    pub misses: Vec<Comparison>,
    /// Misses without a pending row
    pub unlisted: Vec<String>,
    /// Pending rows under which nothing misses
    pub stale: Vec<String>,
}

impl Judgement {
    pub fn passes(&self) -> bool {
        self.unlisted.is_empty() && self.stale.is_empty()
    }

    /// The miss farthest past its allowance.
    pub fn worst(&self) -> Option<&Comparison> {
        self.misses.iter().fold(None, |worst: Option<&Comparison>, row| match worst {
            Some(w) if w.excess() >= row.excess() => Some(w),
            _ => Some(row),
        })
    }
}

pub fn judge(rows: &[Comparison], listed: &BTreeSet<String>) -> Judgement {
    let misses: Vec<Comparison> = rows.iter().filter(|row| row.misses()).cloned().collect();
    let missed: BTreeSet<String> = misses.iter().map(Comparison::key).collect();
    Judgement {
        unlisted: missed.difference(listed).cloned().collect(),
        stale: listed.difference(&missed).cloned().collect(),
        misses,
    }
}

// ---------------------------------------------------------------------------
// Simulation
// ---------------------------------------------------------------------------

pub const SPARAM: &str = "sparam.dat";
pub const OP: &str = "op.dat";
pub const NOISE: &str = crate::measure::noise::DATA;

/// What ngspice gave for one design at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Simulated {
    pub figures: Prediction,
    pub bw_crossed: bool,
    pub v_out: f64,
    pub icc: f64,
}

pub fn simulated(dir: &Path) -> Result<Simulated> {
    let sweep = Sweep::read(&dir.join(SPARAM))?;
    let s = sweep.s_at(REFERENCE_HZ);
    let bandwidth = sweep.bandwidth();

    let op = Table::read(&dir.join(OP))?;
    let v_out = op.single("v(out)")?;
    let icc = -op.single("i(vcc_ext)")?;

    Ok(Simulated {
        figures: Prediction {
            s21_db: db(s[1][0]),
            rin_ohm: input_resistance(&s, Z0_OHM)?,
            rout_ohm: output_resistance(&s, Z0_OHM)?,
            bw_hz: bandwidth.hz,
            phase_margin_deg: f64::NAN,
        },
        bw_crossed: bandwidth.crossed,
        v_out,
        icc,
    })
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

fn process(corner: &Corner) -> Result<&'static str> {
    Ok(match corner.hbt.as_str() {
        "typ" => "tt",
        "wcs" => "ss",
        "bcs" => "ff",
        other => bail!("corner {}: unknown HBT section {other}", corner.name),
    })
}

fn header(title: &str, corner: &Corner, models: &Path, cell: &str) -> Result<String> {
    let models = models.display();
    let mut deck = String::new();
    writeln!(deck, "* {cell} {title} for letloop compare, {}", corner.name)?;
    writeln!(deck)?;
    writeln!(deck, ".lib {models}/cornerMOSlv.lib mos_{}", process(corner)?)?;
    writeln!(deck, ".lib {models}/cornerRES.lib res_{}", corner.res)?;
    writeln!(deck, ".lib {models}/cornerCAP.lib cap_{}", corner.cap)?;
    writeln!(deck, ".lib {models}/cornerHBT.lib hbt_{}", corner.hbt)?;
    writeln!(deck, ".temp {}", corner.temp_c)?;
    writeln!(deck, ".include netlist.spice")?;
    writeln!(deck)?;
    writeln!(deck, "xdut        in out vcc vss {cell}")?;
    writeln!(deck, "vcc_ext     vcc  0    dc {}", corner.vdd)?;
    writeln!(deck, "vss_ext     vss  0    dc 0")?;
    Ok(deck)
}

pub fn sp_deck(corner: &Corner, models: &Path, cell: &str) -> Result<String> {
    let mut deck = header("S-parameters", corner, models, cell)?;
    deck.push_str(
        "vport1_ext  p1   0    dc 0 ac 1 portnum 1 z0 50
cblk1_ext   p1   in   1u
vport2_ext  p2   0    dc 0 ac 0 portnum 2 z0 50
cblk2_ext   out  p2   1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
wrdata op.dat v(out) i(vcc_ext)
sp dec 40 50e6 31.6e9
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
",
    );
    Ok(deck)
}

pub fn noise_deck(corner: &Corner, models: &Path, cell: &str) -> Result<String> {
    let mut deck = header("noise", corner, models, cell)?;
    deck.push_str(
        "vsrc_ext    src  0    dc 0 ac 1
rsrc_ext    src  p1   50 noisy=0
cblk1_ext   p1   in   1u
cblk2_ext   out  p2   1u
rload_ext   p2   0    50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(p2) vsrc_ext dec 20 1e9 4e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
",
    );
    Ok(deck)
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

pub fn models_dir(pdk_root: &Path) -> Result<PathBuf> {
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
    if !models.join("cornerHBT.lib").is_file() {
        bail!("no IHP SG13G2 models at {}; set PDK_ROOT to the folder that holds ihp-sg13g2", models.display());
    }
    Ok(models)
}

/// Runs one deck with ngspice in its own folder, one thread.
pub fn run_deck(dir: &Path, name: &str, deck: &str, netlist: &str, pdk_root: &Path) -> Result<()> {
    fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let osdi = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let init = format!(
        "set ngbehavior=hsa\nset noinit\nosdi {}\nosdi {}\n",
        osdi.join("psp103.osdi").display(),
        osdi.join("r3_cmc.osdi").display()
    );
    fs::write(dir.join(".spiceinit"), init)?;
    fs::write(dir.join("netlist.spice"), netlist)?;
    let deck_name = format!("{name}.sp");
    fs::write(dir.join(&deck_name), deck)?;

    let log = dir.join(format!("{name}.log"));
    let status = Command::new("ngspice")
        .args(["-b", &deck_name, "-o", &format!("{name}.log")])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .status()
        .context("ngspice could not be started (is it on PATH?)")?;
    if !status.success() {
        bail!("ngspice failed on {} ({status}); see {}", dir.join(&deck_name).display(), log.display());
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

/// One design to compare and its schematic netlist.
pub struct Subject {
    pub design: crate::design::Design,
    pub netlist: String,
}

pub struct Options<'a> {
    pub subjects: Vec<Subject>,
    pub corners: Vec<Corner>,
    pub pending: String,
    pub work: PathBuf,
    pub pdk_root: PathBuf,
    pub predict: &'a (dyn Fn(&crate::design::Design, &Corner) -> Result<Prediction> + Sync),
}

pub fn typical(corners: &[Corner]) -> Result<&Corner> {
    corners
        .iter()
        .find(|c| c.hbt == "typ" && c.res == "typ" && c.cap == "typ")
        .context("the specification has no corner with typical HBT, resistor and capacitor sections")
}

fn simulate_sp(options: &Options, subject: &Subject, corner: &Corner) -> Result<Simulated> {
    let models = models_dir(&options.pdk_root)?;
    let dir = options.work.join(&subject.design.name).join(&corner.name);
    let deck = sp_deck(corner, &models, &subject.design.name)?;
    run_deck(&dir, "sp", &deck, &subject.netlist, &options.pdk_root)?;
    simulated(&dir)
}

/// Prints the table of predicted against simulated figures at the typical
/// corner and the list of misses. Returns the judgement.
pub fn compare(options: &Options) -> Result<Judgement> {
    let corner = typical(&options.corners)?;

    let results: Vec<Result<(Result<Prediction>, Simulated)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = options
            .subjects
            .iter()
            .map(|subject| {
                scope.spawn(move || -> Result<(Result<Prediction>, Simulated)> {
                    let simulated = simulate_sp(options, subject, corner)?;
                    Ok(((options.predict)(&subject.design, corner), simulated))
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("compare thread panicked")).collect()
    });

    let mut rows = Vec::new();
    println!("Predicted against ngspice, schematic netlist at {}", corner.name);
    println!();
    println!("{:<16} {:<9} {:>11} {:>11} {:>11}  {}", "design", "figure", "predicted", "simulated", "difference", "verdict");
    for (subject, result) in options.subjects.iter().zip(results) {
        let (predicted, simulated) = result?;
        if let Err(reason) = &predicted {
            println!("{:<16} no prediction: {reason:#}", subject.design.name);
        }
        for comparison in comparisons(&subject.design.name, predicted.as_ref().ok(), &simulated) {
            let note = if comparison.figure == Figure::Bandwidth && !simulated.bw_crossed { " (no 3 dB fall by 30 GHz)" } else { "" };
            println!(
                "{:<16} {:<9} {:>11} {:>11} {:>11}  {}{note}",
                comparison.design,
                comparison.figure.key(),
                significant(comparison.predicted),
                significant(comparison.simulated),
                comparison.difference(),
                if comparison.misses() { "miss" } else { "agrees" }
            );
            rows.push(comparison);
        }
        let margin = predicted.as_ref().map_or(f64::NAN, |p| p.phase_margin_deg);
        println!(
            "{:<16} simulated OUT {:.3} V and {:.2} mA from VCC; predicted phase margin {}",
            subject.design.name,
            simulated.v_out,
            simulated.icc * 1e3,
            if margin.is_finite() {
                format!("{margin:.1} degrees")
            } else if margin.is_infinite() {
                "none (|T| stays below 1)".into()
            } else {
                "not defined".into()
            }
        );
    }

    let judgement = judge(&rows, &pending_keys(&options.pending));
    println!();
    if judgement.misses.is_empty() {
        println!("No misses.");
    } else {
        println!("Misses, as signoff/pending must hold them:");
        for miss in &judgement.misses {
            println!("  {}", miss.pending_row(&corner.name));
        }
        if let Some(worst) = judgement.worst() {
            if worst.excess().is_finite() {
                println!("Worst: {} {} at {:.2} times its allowance.", worst.design, worst.figure.key(), worst.excess());
            } else {
                println!("Worst: {} {}, which has no predicted or simulated figure.", worst.design, worst.figure.key());
            }
        }
    }
    for key in &judgement.unlisted {
        println!("compare: {key} misses and is not in signoff/pending");
    }
    for key in &judgement.stale {
        println!("compare: {key} is in signoff/pending but nothing misses under it");
    }
    Ok(judgement)
}

/// Predicted and simulated S21 and noise figure of one design at every
/// corner, with the spread of each. Prints only; nothing is judged.
/// `predict` gives S21 at 1 GHz and the noise figure at 2 GHz, in dB.
pub fn corners(
    options: &Options,
    subject: &Subject,
    predict: &(dyn Fn(&Corner) -> Result<(f64, f64)> + Sync),
    jobs: usize,
) -> Result<()> {
    let models = models_dir(&options.pdk_root)?;
    let work = |corner: &Corner| -> Result<(Result<(f64, f64)>, Simulated, f64)> {
        let simulated = simulate_sp(options, subject, corner)?;
        let dir = options.work.join(&subject.design.name).join(&corner.name);
        let deck = noise_deck(corner, &models, &subject.design.name)?;
        run_deck(&dir, "noise", &deck, &subject.netlist, &options.pdk_root)?;
        let nf = noise_figure_db(&dir)?;
        Ok((predict(corner), simulated, nf))
    };

    let mut results = Vec::new();
    for chunk in options.corners.chunks(jobs.max(1)) {
        let part: Vec<_> = std::thread::scope(|scope| {
            let handles: Vec<_> = chunk.iter().map(|corner| scope.spawn(move || work(corner))).collect();
            handles.into_iter().map(|h| h.join().expect("compare thread panicked")).collect()
        });
        results.extend(part);
    }

    println!("{} at every corner, schematic netlist", subject.design.name);
    println!();
    println!("{:<22} {:>10} {:>10} {:>10} {:>10} {:>10}", "corner", "S21 pred", "S21 sim", "NF pred", "NF sim", "OUT sim");
    let mut spread = [Vec::new(), Vec::new(), Vec::new(), Vec::new()];
    for (corner, result) in options.corners.iter().zip(results) {
        let (predicted, simulated, nf) = result?;
        spread[1].push(simulated.figures.s21_db);
        spread[3].push(nf);
        match predicted {
            Ok((s21, nf_predicted)) => {
                spread[0].push(s21);
                spread[2].push(nf_predicted);
                println!(
                    "{:<22} {:>10.2} {:>10.2} {:>10.2} {:>10.2} {:>10.3}",
                    corner.name, s21, simulated.figures.s21_db, nf_predicted, nf, simulated.v_out
                );
            }
            Err(e) => println!(
                "{:<22} {:>10} {:>10.2} {:>10} {:>10.2} {:>10.3}  no prediction: {e:#}",
                corner.name, "-", simulated.figures.s21_db, "-", nf, simulated.v_out
            ),
        }
    }
    let range = |values: &Vec<f64>| {
        if values.is_empty() {
            "-".to_string()
        } else {
            let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            let low = values.iter().cloned().fold(f64::INFINITY, f64::min);
            format!("{:.2}", high - low)
        }
    };
    println!("{:<22} {:>10} {:>10} {:>10} {:>10}", "spread", range(&spread[0]), range(&spread[1]), range(&spread[2]), range(&spread[3]));
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn row(design: &str, figure: Figure, predicted: f64, simulated: f64) -> Comparison {
        Comparison { design: design.into(), figure, predicted, simulated }
    }

    fn keys(list: &[&str]) -> BTreeSet<String> {
        list.iter().map(|k| k.to_string()).collect()
    }

    #[test]
    fn gain_just_past_one_db_misses() {
        assert!(!row("d", Figure::S21, 16.0, 15.0).misses());
        assert!(!row("d", Figure::S21, 14.0, 15.0).misses());
        assert!(row("d", Figure::S21, 16.01, 15.0).misses());
        assert!(row("d", Figure::S21, 13.99, 15.0).misses());
    }

    #[test]
    fn resistance_and_bandwidth_just_past_twenty_percent_miss() {
        assert!(!row("d", Figure::Rin, 60.0, 50.0).misses());
        assert!(!row("d", Figure::Rin, 40.0, 50.0).misses());
        assert!(row("d", Figure::Rin, 60.1, 50.0).misses());
        assert!(row("d", Figure::Rout, 39.9, 50.0).misses());
        assert!(row("d", Figure::Bandwidth, 12.1, 10.0).misses());
        assert!(!row("d", Figure::Bandwidth, 8.0, 10.0).misses());
    }

    // the allowance is a share of the simulated figure, so predicted and
    // simulated are not interchangeable: 60 against 50 agrees, 50 against
    // 60 is 16.7 percent and agrees, 62 against 50 misses, 50 against 62
    // is 19.4 percent and agrees
    #[test]
    fn relative_allowance_follows_the_simulation() {
        assert!(row("d", Figure::Rin, 62.0, 50.0).misses());
        assert!(!row("d", Figure::Rin, 50.0, 62.0).misses());
    }

    #[test]
    fn non_finite_figure_misses() {
        assert!(row("d", Figure::S21, f64::NAN, 15.0).misses());
        assert!(row("d", Figure::Rin, 50.0, f64::NAN).misses());
    }

    #[test]
    fn listed_misses_pass_and_unlisted_fail() {
        let rows = vec![row("d", Figure::S21, 17.5, 15.0), row("d", Figure::Rin, 50.0, 51.0)];
        assert!(judge(&rows, &keys(&["letloop:compare:d:s21_1g"])).passes());
        let judgement = judge(&rows, &keys(&[]));
        assert_eq!(judgement.unlisted, vec!["letloop:compare:d:s21_1g".to_string()]);
        assert!(!judgement.passes());
    }

    #[test]
    fn listed_row_that_no_longer_misses_fails() {
        let rows = vec![row("d", Figure::S21, 15.5, 15.0)];
        let judgement = judge(&rows, &keys(&["letloop:compare:d:s21_1g"]));
        assert_eq!(judgement.stale, vec!["letloop:compare:d:s21_1g".to_string()]);
        assert!(!judgement.passes());
        let judgement = judge(&rows, &keys(&["letloop:compare:other:rin_1g"]));
        assert!(!judgement.passes());
    }

    // 2.5 dB is 2.5 allowances, 40 percent is 2 allowances
    #[test]
    fn worst_miss_in_both_orders() {
        let gain = row("d", Figure::S21, 17.5, 15.0);
        let input = row("d", Figure::Rin, 70.0, 50.0);
        let listed = keys(&["letloop:compare:d:s21_1g", "letloop:compare:d:rin_1g"]);
        for rows in [vec![gain.clone(), input.clone()], vec![input.clone(), gain.clone()]] {
            let judgement = judge(&rows, &listed);
            assert!(judgement.passes());
            assert_eq!(judgement.misses.len(), 2);
            assert_eq!(judgement.worst().unwrap().figure, Figure::S21);
        }
        let unpredicted = row("d", Figure::Rout, f64::NAN, 30.0);
        for rows in [vec![gain.clone(), unpredicted.clone()], vec![unpredicted.clone(), gain.clone()]] {
            assert_eq!(judge(&rows, &listed).worst().unwrap().figure, Figure::Rout);
        }
        let wider = row("d", Figure::Rin, 90.0, 50.0);
        for rows in [vec![gain.clone(), wider.clone()], vec![wider.clone(), gain.clone()]] {
            assert_eq!(judge(&rows, &listed).worst().unwrap().figure, Figure::Rin);
        }
    }

    #[test]
    fn pending_keys_take_only_comparison_rows() {
        let text = "darlington:spec:s11   -7 dB\nletloop:compare:darlington:bw_3db  predicted 40\n\nletloop:sizing x\n";
        assert_eq!(pending_keys(text), keys(&["letloop:compare:darlington:bw_3db"]));
    }

    #[test]
    fn pending_row_carries_both_figures() {
        let text = row("darlington", Figure::Bandwidth, 41.234, 28.42).pending_row("tt_27");
        assert!(text.starts_with("letloop:compare:darlington:bw_3db "));
        assert!(text.contains("predicted 41.2 GHz") && text.contains("simulated 28.4 GHz"), "{text}");
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure").join(name)
    }

    #[test]
    fn missing_or_damaged_simulation_fails() {
        for name in ["none", "empty", "garbled", "truncated", "nan", "missing_column"] {
            let error = format!("{:#}", simulated(&case(name)).unwrap_err());
            assert!(error.contains(SPARAM) || error.contains(OP), "{name}: {error}");
        }
    }
}
