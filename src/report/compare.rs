// ---------------------------------------------------------------------------
// compare.rs : predicted figures against ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::analysis::corner::Corner;
use crate::analysis::prediction::{Prediction, HIGHEST_HZ};
use crate::analysis::twoport::{db, input_resistance, output_resistance, Z0_OHM};
use crate::measure::noise::noise_figure_db;
use crate::measure::sp::{Sweep, REFERENCE_HZ};
use crate::spice;
use crate::spice::data::Table;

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

    fn of(self, prediction: &Prediction) -> Reading {
        let value = match self {
            Figure::S21 => prediction.s21_db,
            Figure::Rin => prediction.rin_ohm,
            Figure::Rout => prediction.rout_ohm,
            Figure::Bandwidth if !prediction.bandwidth.crossed => {
                return Reading::NoFall(prediction.bandwidth.hz / 1e9);
            }
            Figure::Bandwidth => prediction.bandwidth.hz / 1e9,
        };
        if value.is_finite() {
            Reading::Value(value)
        } else {
            Reading::Missing
        }
    }
}

/// A figure as one side of the comparison states it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Reading {
    Value(f64),
    /// S21 stays within 3 dB of its 1 GHz value up to this frequency, GHz
    NoFall(f64),
    /// No prediction, or a value that is not finite
    Missing,
}

impl Reading {
    fn value(self) -> Option<f64> {
        match self {
            Reading::Value(value) => Some(value),
            _ => None,
        }
    }

    fn cell(self) -> String {
        match self {
            Reading::Value(value) => significant(value),
            Reading::NoFall(end) => format!("> {}", significant(end)),
            Reading::Missing => "none".into(),
        }
    }

    fn text(self, unit: &str) -> String {
        match self {
            Reading::Value(value) => format!("{} {unit}", significant(value)),
            Reading::NoFall(end) => format!("none (no 3 dB fall by {} GHz)", significant(end)),
            Reading::Missing => "none".into(),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Agrees,
    Misses,
    /// One side or both state no figure
    NotCompared,
}

impl Verdict {
    pub fn text(self) -> &'static str {
        match self {
            Verdict::Agrees => "agrees",
            Verdict::Misses => "miss",
            Verdict::NotCompared => "not compared",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub design: String,
    pub figure: Figure,
    pub predicted: Reading,
    pub simulated: Reading,
}

impl Comparison {
    pub fn key(&self) -> String {
        format!("{PENDING_PREFIX}{}:{}", self.design, self.figure.key())
    }

    /// Disagreement as a share of the allowance: 1 dB for gain, 20 percent
    /// of the simulated value for the rest. None when either side states
    /// no figure.
    pub fn excess(&self) -> Option<f64> {
        let (predicted, simulated) = (self.predicted.value()?, self.simulated.value()?);
        Some(match self.figure {
            Figure::S21 => (predicted - simulated).abs() / GAIN_LIMIT_DB,
            _ => (predicted - simulated).abs() / (RELATIVE_LIMIT * simulated.abs()),
        })
    }

    pub fn verdict(&self) -> Verdict {
        match self.excess() {
            None => Verdict::NotCompared,
            Some(excess) if excess <= 1.0 => Verdict::Agrees,
            Some(_) => Verdict::Misses,
        }
    }

    /// A miss or a figure not compared, each of which signoff/pending must
    /// hold.
    pub fn misses(&self) -> bool {
        self.verdict() != Verdict::Agrees
    }

    pub fn difference(&self) -> String {
        match (self.figure, self.predicted.value(), self.simulated.value()) {
            (Figure::S21, Some(predicted), Some(simulated)) => format!("{:+.2} dB", predicted - simulated),
            (_, Some(predicted), Some(simulated)) => format!("{:+.1} %", 100.0 * (predicted / simulated - 1.0)),
            _ => "-".into(),
        }
    }

    /// The pending row that a miss needs, with both figures.
    pub fn pending_row(&self, corner: &str) -> String {
        let unit = self.figure.unit();
        format!(
            "{:<36} predicted {}, simulated {} ({corner}, schematic netlist)",
            self.key(),
            self.predicted.text(unit),
            self.simulated.text(unit)
        )
    }
}

/// Rows of one design. A design that the analysis cannot predict gives a
/// row for every figure with no predicted value, so none is compared.
pub fn comparisons(design: &str, prediction: Option<&Prediction>, simulated: &Simulated) -> Vec<Comparison> {
    Figure::ALL
        .iter()
        .map(|&figure| Comparison {
            design: design.to_string(),
            figure,
            predicted: prediction.map_or(Reading::Missing, |p| figure.of(p)),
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
    super::pending_keys(text, PENDING_PREFIX)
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

    /// The miss farthest past its allowance, where a figure not compared
    /// counts as the farthest.
    pub fn worst(&self) -> Option<&Comparison> {
        let excess = |row: &Comparison| row.excess().unwrap_or(f64::INFINITY);
        self.misses.iter().fold(None, |worst: Option<&Comparison>, row| match worst {
            Some(w) if excess(w) >= excess(row) => Some(w),
            _ => Some(row),
        })
    }
}

pub fn judge(rows: &[Comparison], listed: &BTreeSet<String>) -> Judgement {
    let misses: Vec<Comparison> = rows.iter().filter(|row| row.misses()).cloned().collect();
    let missed: BTreeSet<String> = misses.iter().map(Comparison::key).collect();
    let (unlisted, stale) = super::reconcile(&missed, listed);
    Judgement { misses, unlisted, stale }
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
    pub v_out: f64,
    pub icc: f64,
}

/// Figures of a comparison run, whose sweep must reach the end of the
/// span that the prediction searches.
pub fn simulated(dir: &Path) -> Result<Simulated> {
    let sweep = Sweep::read(&dir.join(SPARAM))?;
    let s = sweep.s_at(REFERENCE_HZ);
    let bandwidth = sweep.bandwidth_to(HIGHEST_HZ)?;

    let op = Table::read(&dir.join(OP))?;
    let v_out = op.single("v(out)")?;
    let icc = -op.single("i(vcc_ext)")?;

    Ok(Simulated {
        figures: Prediction {
            s21_db: db(s[1][0]),
            rin_ohm: input_resistance(&s, Z0_OHM)?,
            rout_ohm: output_resistance(&s, Z0_OHM)?,
            bandwidth,
            phase_margin_deg: f64::NAN,
        },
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

// title, models, temperature, supply and the netlist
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
    writeln!(deck, ".param vdd={}", corner.vdd)?;
    writeln!(deck, ".include netlist.spice")?;
    Ok(deck)
}

/// S-parameters from 50 MHz to past the end of the prediction's span.
/// Forty points a decade from 50 MHz put the first point past 100 GHz at
/// 105.7 GHz.
pub fn sp_deck(corner: &Corner, models: &Path, cell: &str) -> Result<String> {
    let mut deck = header("S-parameters", corner, models, cell)?;
    writeln!(deck)?;
    writeln!(deck, "xdut        in out vcc vss {cell}")?;
    deck.push_str(
        "vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0
vport1_ext  p1   0    dc 0 ac 1 portnum 1 z0 50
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
sp dec 40 50e6 106e9
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
",
    );
    Ok(deck)
}

/// Cell that the benches of tb/ instantiate as xdut
pub const BENCH_CELL: &str = "darlington";

/// The noise bench's own deck (tb/noise.sp, given as `bench`), with the
/// corner's models, temperature and supply in place of its title line and
/// `cell` in place of the bench's cell, so that the comparison's noise
/// figure is the bench's.
pub fn noise_deck(corner: &Corner, models: &Path, cell: &str, bench: &str) -> Result<String> {
    let (_, body) = bench.split_once('\n').context("the noise bench has nothing after its title line")?;
    let mut deck = header("noise", corner, models, cell)?;

    let mut placed = 0;
    for line in body.lines() {
        let instance = line.trim_end();
        match instance.strip_suffix(BENCH_CELL) {
            Some(head) if instance.starts_with("xdut ") && head.ends_with(char::is_whitespace) => {
                writeln!(deck, "{head}{cell}")?;
                placed += 1;
            }
            _ => writeln!(deck, "{line}")?,
        }
    }
    if placed != 1 {
        bail!("the noise bench places xdut as {BENCH_CELL} {placed} times, not once");
    }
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

    spice::run(dir, &deck_name, &format!("{name}.log"))?;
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
    /// Text of the noise bench, tb/noise.sp
    pub noise_bench: String,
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
    println!(
        "Predicted against ngspice, schematic netlist at {}, swept to {} GHz",
        corner.name,
        HIGHEST_HZ / 1e9
    );
    println!();
    println!("{:<16} {:<9} {:>11} {:>11} {:>11}  {}", "design", "figure", "predicted", "simulated", "difference", "verdict");
    for (subject, result) in options.subjects.iter().zip(results) {
        let (predicted, simulated) = result?;
        if let Err(reason) = &predicted {
            println!("{:<16} no prediction: {reason:#}", subject.design.name);
        }
        for comparison in comparisons(&subject.design.name, predicted.as_ref().ok(), &simulated) {
            println!(
                "{:<16} {:<9} {:>11} {:>11} {:>11}  {}",
                comparison.design,
                comparison.figure.key(),
                comparison.predicted.cell(),
                comparison.simulated.cell(),
                comparison.difference(),
                comparison.verdict().text()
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
            match worst.excess() {
                Some(excess) => println!("Worst: {} {} at {excess:.2} times its allowance.", worst.design, worst.figure.key()),
                None => println!("Worst: {} {}, which is not compared.", worst.design, worst.figure.key()),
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
        let deck = noise_deck(corner, &models, &subject.design.name, &options.noise_bench)?;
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
    use crate::analysis::prediction::Bandwidth;
    use crate::spice::{scratch, Scratch};
    use num_complex::Complex64;

    fn reading(value: f64) -> Reading {
        if value.is_finite() {
            Reading::Value(value)
        } else {
            Reading::Missing
        }
    }

    fn row(design: &str, figure: Figure, predicted: f64, simulated: f64) -> Comparison {
        Comparison { design: design.into(), figure, predicted: reading(predicted), simulated: reading(simulated) }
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

    // ---------------------------------------------------------------------------
    // Bandwidth
    // ---------------------------------------------------------------------------

    #[test]
    fn bandwidth_just_past_twenty_percent_either_way_misses() {
        for (predicted, verdict) in [
            (44.0, Verdict::Agrees),
            (48.0, Verdict::Agrees),
            (32.0, Verdict::Agrees),
            (48.1, Verdict::Misses),
            (31.9, Verdict::Misses),
        ] {
            assert_eq!(row("d", Figure::Bandwidth, predicted, 40.0).verdict(), verdict, "{predicted}");
        }
    }

    fn predicted(bandwidth: Bandwidth) -> Prediction {
        Prediction { s21_db: 14.0, rin_ohm: 50.0, rout_ohm: 50.0, bandwidth, phase_margin_deg: f64::NAN }
    }

    // ngspice's grid for the comparison deck, 40 points a decade from 50 MHz
    fn grid(stop_hz: f64) -> Vec<f64> {
        (0..).map(|k| 50e6 * 10f64.powf(k as f64 / 40.0)).take_while(|&hz| hz <= stop_hz).collect()
    }

    // A comparison run as ngspice writes it, matched, with S21 of
    // 5 / (1 + j f / pole)
    fn written_run(name: &str, pole_hz: f64, stop_hz: f64) -> Scratch {
        let run = scratch(&format!("compare-{name}"));
        let mut text = String::from(" frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n");
        for hz in grid(stop_hz) {
            let s21 = Complex64::new(5.0, 0.0) / Complex64::new(1.0, hz / pole_hz);
            text.push_str(&format!(" {hz:e} 0 0 {:e} {:e} 0.01 0 0 0\n", s21.re, s21.im));
        }
        fs::write(run.0.join(SPARAM), text).unwrap();
        fs::write(run.0.join(OP), " out v(out) i(vcc_ext)\n 0.85 0.85 -0.02\n").unwrap();
        run
    }

    // a pole at 40 GHz is 3 dB below its 1 GHz value at
    // 40 sqrt(10^0.3 (1 + 1/1600) - 1) = 39.93 GHz
    #[test]
    fn simulated_fall_inside_the_sweep_agrees() {
        let run = written_run("pole", 40e9, 106e9);
        let simulated = simulated(&run.0).unwrap();
        let hand = 40e9 * (10f64.powf(0.3) * (1.0 + 1.0 / 1600.0) - 1.0).sqrt();
        assert!(simulated.figures.bandwidth.crossed);
        assert!((simulated.figures.bandwidth.hz / hand - 1.0).abs() < 1e-3, "{:?}", simulated.figures.bandwidth);

        let prediction = predicted(Bandwidth { hz: 40e9, crossed: true });
        let rows = comparisons("d", Some(&prediction), &simulated);
        assert_eq!(rows[3].figure, Figure::Bandwidth);
        assert_eq!(rows[3].verdict(), Verdict::Agrees);
    }

    #[test]
    fn simulated_gain_that_never_falls_is_not_compared() {
        let run = written_run("flat", f64::INFINITY, 106e9);
        let simulated = simulated(&run.0).unwrap();
        assert_eq!(simulated.figures.bandwidth, Bandwidth { hz: HIGHEST_HZ, crossed: false });

        let prediction = predicted(Bandwidth { hz: 40e9, crossed: true });
        let rows = comparisons("d", Some(&prediction), &simulated);
        let bandwidth = &rows[3];
        assert_eq!(bandwidth.verdict(), Verdict::NotCompared);
        assert!(bandwidth.misses());
        let text = bandwidth.pending_row("tt_27");
        assert!(text.contains("predicted 40.0 GHz, simulated none (no 3 dB fall by 100 GHz)"), "{text}");

        let judgement = judge(&rows, &keys(&[]));
        assert_eq!(judgement.unlisted, vec!["letloop:compare:d:bw_3db".to_string()]);
        let judgement = judge(&rows, &keys(&["letloop:compare:d:bw_3db"]));
        assert!(judgement.passes() && judgement.stale.is_empty());
    }

    #[test]
    fn predicted_gain_that_never_falls_is_not_compared() {
        let flat = crate::analysis::prediction::bandwidth(|_| Ok(14.0)).unwrap();
        assert!(!flat.crossed);
        let run = written_run("pole-40", 40e9, 106e9);
        let rows = comparisons("d", Some(&predicted(flat)), &simulated(&run.0).unwrap());
        let bandwidth = &rows[3];
        assert_eq!(bandwidth.verdict(), Verdict::NotCompared);
        assert_eq!(bandwidth.difference(), "-");
        assert_eq!(bandwidth.predicted.cell(), "> 100");
        let text = bandwidth.pending_row("tt_27");
        assert!(text.contains("predicted none (no 3 dB fall by 100 GHz), simulated 39.9 GHz"), "{text}");
        assert!(!judge(&rows, &keys(&[])).passes());
    }

    #[test]
    fn not_compared_is_the_worst_in_both_orders() {
        let gain = row("d", Figure::S21, 30.0, 15.0);
        let open = Comparison { predicted: Reading::NoFall(100.0), ..row("d", Figure::Bandwidth, 0.0, 40.0) };
        for rows in [vec![gain.clone(), open.clone()], vec![open.clone(), gain.clone()]] {
            assert_eq!(judge(&rows, &keys(&[])).worst().unwrap().figure, Figure::Bandwidth);
        }
    }

    #[test]
    fn sweep_short_of_the_span_or_damaged_fails_with_the_file_name() {
        let bench_span = written_run("bench-span", 40e9, 31.6e9);
        let error = format!("{:#}", simulated(&bench_span.0).unwrap_err());
        let path = bench_span.0.join(SPARAM).display().to_string();
        assert!(error.contains(&path) && error.contains("must reach 100 GHz"), "{error}");

        let cut = written_run("cut", 40e9, 106e9);
        let text = fs::read_to_string(cut.0.join(SPARAM)).unwrap();
        fs::write(cut.0.join(SPARAM), &text[..text.len() / 2]).unwrap();
        let error = format!("{:#}", simulated(&cut.0).unwrap_err());
        assert!(error.contains(&cut.0.join(SPARAM).display().to_string()), "{error}");

        let garbled = written_run("garbled", 40e9, 106e9);
        let text = fs::read_to_string(garbled.0.join(SPARAM)).unwrap().replacen("e10 ", "l10 ", 1);
        fs::write(garbled.0.join(SPARAM), text).unwrap();
        let error = format!("{:#}", simulated(&garbled.0).unwrap_err());
        assert!(error.contains(&garbled.0.join(SPARAM).display().to_string()), "{error}");
    }

    // ---------------------------------------------------------------------------
    // Noise deck
    // ---------------------------------------------------------------------------

    fn corner() -> Corner {
        Corner {
            name: "tt_27".into(),
            hbt: "typ".into(),
            res: "typ".into(),
            cap: "typ".into(),
            temp_c: 27.0,
            vdd: 3.3,
        }
    }

    #[test]
    fn noise_deck_is_the_bench_with_the_cell_in_place() {
        let bench = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tb/noise.sp")).unwrap();
        let deck = noise_deck(&corner(), Path::new("models"), "darlington_active", &bench).unwrap();
        let (_, bench_body) = bench.split_once('\n').unwrap();
        let (head, body) = deck.split_once(".include netlist.spice\n").unwrap();
        assert!(head.contains(".temp 27") && head.contains(".param vdd=3.3") && head.contains("cornerHBT.lib hbt_typ"));
        assert_eq!(body, bench_body.replace("vss darlington\n", "vss darlington_active\n"));
    }

    #[test]
    fn noise_bench_without_one_cell_fails() {
        let none = "* title\nrload_ext p2 0 50\n";
        let twice = "* title\nxdut in out vcc vss darlington\nxdut in out vcc vss darlington\n";
        let other = "* title\nxdut in out vcc vss notdarlington\n";
        for bench in [none, twice, other, "* only a title"] {
            assert!(noise_deck(&corner(), Path::new("models"), "cell", bench).is_err(), "{bench}");
        }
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
