// ---------------------------------------------------------------------------
// twotone.rs : third-order intercept from a two-tone transient
// ---------------------------------------------------------------------------

use std::f64::consts::TAU;
use std::path::{Path, PathBuf};

use anyhow::{bail, Result};
use num_complex::Complex64;

use crate::measure::power::{available_dbm, delivered_dbm};
use crate::spice::data::Table;

pub const DATA: &str = "twotone.dat";

// ---------------------------------------------------------------------------
// Tone plan
// ---------------------------------------------------------------------------

pub const F1_HZ: f64 = 1.99e9;
pub const F2_HZ: f64 = 2.01e9;
pub const LOWER_IM3_HZ: f64 = 2.0 * F1_HZ - F2_HZ;
pub const UPPER_IM3_HZ: f64 = 2.0 * F2_HZ - F1_HZ;

pub const PERIOD_S: f64 = 100e-9;
pub const LOW_START_S: f64 = 20e-9;
pub const HIGH_START_S: f64 = 125e-9;

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

pub const STEP_TOLERANCE: f64 = 1e-4;
pub const TONE_FLOOR_V: f64 = 1e-6;
pub const IM3_FLOOR_DBC: f64 = -140.0;
pub const LEVEL_STEP_MIN_DB: f64 = 3.0;

// output bins hold the tones first and the products after
const OUTPUT_BINS: [f64; 4] = [F1_HZ, F2_HZ, LOWER_IM3_HZ, UPPER_IM3_HZ];
const SOURCE_BINS: [f64; 2] = [F1_HZ, F2_HZ];

// Peak amplitude at a whole number of cycles over the samples, which span
// exactly one period. The phase index is reduced modulo the sample count to
// keep the argument small.
fn amplitude(samples: &[f64], cycles: u64) -> f64 {
    let count = samples.len() as u64;
    let sum = samples
        .iter()
        .enumerate()
        .fold(Complex64::new(0.0, 0.0), |sum, (index, &value)| {
            let turn = (cycles * index as u64) % count;
            sum + Complex64::from_polar(value, -TAU * turn as f64 / count as f64)
        });
    2.0 * sum.norm() / count as f64
}

fn cycles(hz: f64) -> u64 {
    (hz * PERIOD_S).round() as u64
}

// ---------------------------------------------------------------------------
// Record
// ---------------------------------------------------------------------------

/// Source and load voltages on a uniform time grid.
#[derive(Debug, Clone)]
pub struct Record {
    pub path: PathBuf,
    pub time: Vec<f64>,
    pub source: Vec<f64>,
    pub output: Vec<f64>,
    pub step: f64,
}

/// Peak amplitudes over one window, source bins as SOURCE_BINS and output
/// bins as OUTPUT_BINS.
#[derive(Debug, Clone, Copy)]
pub struct Window {
    pub start_s: f64,
    pub source_v: [f64; 2],
    pub output_v: [f64; 4],
}

/// A figure on the lower (f1, 2 f1 - f2) and upper (f2, 2 f2 - f1) side.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sides {
    pub lower: f64,
    pub upper: f64,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record> {
        let table = Table::read(path)?;
        Record::new(path, table.real("time")?, table.real("v(src)")?, table.real("v(p2)")?)
    }

    pub fn new(path: &Path, time: Vec<f64>, source: Vec<f64>, output: Vec<f64>) -> Result<Record> {
        let name = path.display();
        if time.len() < 2 || source.len() != time.len() || output.len() != time.len() {
            bail!("{name}: {} times against {} and {} voltages", time.len(), source.len(), output.len());
        }

        // uniform grid
        let step = (time[time.len() - 1] - time[0]) / (time.len() - 1) as f64;
        if !(step > 0.0) {
            bail!("{name}: time does not rise");
        }
        if let Some(pair) = time
            .windows(2)
            .find(|pair| !((pair[1] - pair[0] - step).abs() <= STEP_TOLERANCE * step))
        {
            bail!(
                "{name}: step of {:.6} ps after {:.6} ns departs from the mean step of {:.6} ps",
                (pair[1] - pair[0]) * 1e12,
                pair[0] * 1e9,
                step * 1e12
            );
        }
        if step >= 0.5 / UPPER_IM3_HZ {
            bail!(
                "{name}: step of {:.3} ps cannot resolve {} GHz",
                step * 1e12,
                UPPER_IM3_HZ / 1e9
            );
        }

        Ok(Record {
            path: path.to_path_buf(),
            time,
            source,
            output,
            step,
        })
    }

    /// Amplitudes over [start, start + PERIOD_S), which must hold exactly
    /// one whole period of samples.
    pub fn window(&self, start: f64) -> Result<Window> {
        let name = self.path.display();
        let margin = STEP_TOLERANCE * self.step;
        let first = self.time.partition_point(|&time| time < start - margin);
        let end = self.time.partition_point(|&time| time < start + PERIOD_S - margin);

        if first == self.time.len() || (self.time[first] - start).abs() > margin {
            bail!("{name}: no sample at the window start of {} ns", start * 1e9);
        }
        let count = end - first;
        let span = self.time[end - 1] + self.step - self.time[first];
        if !((count as f64 * self.step - PERIOD_S).abs() <= margin && (span - PERIOD_S).abs() <= margin) {
            bail!(
                "{name}: window from {} ns holds {count} samples of {:.6} ps, not one whole period of {} ns",
                start * 1e9,
                self.step * 1e12,
                PERIOD_S * 1e9
            );
        }

        let source = &self.source[first..end];
        let output = &self.output[first..end];
        let window = Window {
            start_s: start,
            source_v: SOURCE_BINS.map(|hz| amplitude(source, cycles(hz))),
            output_v: OUTPUT_BINS.map(|hz| amplitude(output, cycles(hz))),
        };

        // floors
        let tones = [
            ("source", F1_HZ, window.source_v[0]),
            ("source", F2_HZ, window.source_v[1]),
            ("output", F1_HZ, window.output_v[0]),
            ("output", F2_HZ, window.output_v[1]),
        ];
        for (node, hz, value) in tones {
            if !(value > TONE_FLOOR_V) {
                bail!(
                    "{name}: {node} tone at {} GHz in the window from {} ns is {value:e} V, below the floor of {TONE_FLOOR_V:e} V",
                    hz / 1e9,
                    start * 1e9
                );
            }
        }
        let ratio = 10f64.powf(IM3_FLOOR_DBC / 20.0);
        for (product, tone) in [(2, 0), (3, 1)] {
            if !(window.output_v[product] > ratio * window.output_v[tone]) {
                bail!(
                    "{name}: product at {} GHz in the window from {} ns is {:.1} dBc, below the floor of {IM3_FLOOR_DBC} dBc",
                    OUTPUT_BINS[product] / 1e9,
                    start * 1e9,
                    20.0 * (window.output_v[product] / window.output_v[tone]).log10()
                );
            }
        }
        Ok(window)
    }
}

impl Window {
    /// Available power per tone, mean of the two tones in dBm.
    pub fn input_dbm(&self) -> f64 {
        (available_dbm(self.source_v[0]) + available_dbm(self.source_v[1])) / 2.0
    }

    pub fn output_dbm(&self) -> [f64; 4] {
        self.output_v.map(delivered_dbm)
    }

    pub fn oip3_dbm(&self) -> Sides {
        let power = self.output_dbm();
        Sides {
            lower: power[0] + (power[0] - power[2]) / 2.0,
            upper: power[1] + (power[1] - power[3]) / 2.0,
        }
    }
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

pub fn im3_slope(low: &Window, high: &Window) -> Sides {
    let input = high.input_dbm() - low.input_dbm();
    let (low, high) = (low.output_dbm(), high.output_dbm());
    Sides {
        lower: (high[2] - low[2]) / input,
        upper: (high[3] - low[3]) / input,
    }
}

pub fn figures(record: &Record) -> Result<Vec<(String, f64)>> {
    let low = record.window(LOW_START_S)?;
    let high = record.window(HIGH_START_S)?;

    let level_step = high.input_dbm() - low.input_dbm();
    if !(level_step >= LEVEL_STEP_MIN_DB) {
        bail!(
            "{}: input per tone rises by {level_step:.2} dB between the windows, at least {LEVEL_STEP_MIN_DB} dB is needed",
            record.path.display()
        );
    }

    let intercept = low.oip3_dbm();
    let slope = im3_slope(&low, &high);
    Ok(vec![
        ("oip3_2g_dbm".to_string(), intercept.lower.min(intercept.upper)),
        ("im3_slope".to_string(), (slope.lower + slope.upper) / 2.0),
    ])
}

pub fn measure(dir: &Path) -> Result<Vec<(String, f64)>> {
    figures(&Record::read(&dir.join(DATA))?)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::twoport::Z0_OHM;
    use crate::measure::power::MILLIWATT;
    use crate::measure::cases::{each_fails, run_bench};
    use crate::spice::{scratch, Scratch};
    use std::f64::consts::PI;
    use std::fmt::Write as _;
    use std::fs;

    // y = a1 x + a3 x^3 from the input port voltage x to the load voltage
    // with 1 V per volt of output, driven as the deck drives the block
    #[derive(Clone)]
    struct Synthetic {
        a1: f64,
        a3: f64,
        tone_dbm: f64,
        level_step_db: f64,
        step_s: f64,
        end_s: f64,
        offset_s: f64,
        // extra output tones as (Hz, peak V at the low level), grown with
        // the cube of the level like a third-order product
        extra: Vec<(f64, f64)>,
        // one sample moved in time, as (index, shift in steps)
        moved: Option<(usize, f64)>,
    }

    const A1: f64 = 5.0;
    const A3: f64 = -16.0;

    impl Synthetic {
        fn cubic(a1: f64, a3: f64) -> Synthetic {
            Synthetic {
                a1,
                a3,
                tone_dbm: -30.0,
                level_step_db: 10.0,
                step_s: 10e-12,
                end_s: 225e-9,
                offset_s: 0.0,
                extra: Vec::new(),
                moved: None,
            }
        }

        fn tone_v(&self) -> f64 {
            (8.0 * Z0_OHM * MILLIWATT * 10f64.powf(self.tone_dbm / 10.0)).sqrt()
        }

        // matched input, so the port sees half the open-circuit source
        fn low_port_v(&self) -> f64 {
            self.tone_v() / 2.0
        }

        fn text(&self) -> String {
            let mut text = String::from(" time             v(src)           v(p2)           \n");
            let count = (self.end_s / self.step_s).round() as usize;
            for index in 0..=count {
                let time = self.offset_s + index as f64 * self.step_s;
                let level = if time < 120e-9 { 1.0 } else { 10f64.powf(self.level_step_db / 20.0) };
                let source = self.tone_v() * level * ((2.0 * PI * F1_HZ * time).sin() + (2.0 * PI * F2_HZ * time).sin());
                let port = source / 2.0;
                let mut output = self.a1 * port + self.a3 * port.powi(3);
                for &(hz, peak) in &self.extra {
                    output += peak * level.powi(3) * (2.0 * PI * hz * time).sin();
                }
                let written = match self.moved {
                    Some((moved, shift)) if moved == index => time + shift * self.step_s,
                    _ => time,
                };
                writeln!(text, " {written:.9e}  {source:.9e}  {output:.9e} ").unwrap();
            }
            text
        }

        fn write(&self) -> Scratch {
            let scratch = scratch("twotone-synthetic");
            fs::write(scratch.0.join(DATA), self.text()).unwrap();
            scratch
        }

        fn record(&self) -> (Scratch, Result<Record>) {
            let scratch = self.write();
            let record = Record::read(&scratch.0.join(DATA));
            (scratch, record)
        }

        fn measure(&self) -> Result<Vec<(String, f64)>> {
            let scratch = self.write();
            measure(&scratch.0)
        }
    }

    // output power at the small-signal intercept of the cubic
    fn known_oip3_dbm(a1: f64, a3: f64) -> f64 {
        let input = (4.0 / 3.0 * (a1 / a3).abs()).sqrt();
        delivered_dbm(a1.abs() * input)
    }

    fn figure(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(known, _)| known == name).unwrap().1
    }

    fn error(result: Result<Vec<(String, f64)>>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn tones_and_products_are_whole_cycles() {
        for hz in OUTPUT_BINS {
            let cycles = hz * PERIOD_S;
            assert!((cycles - cycles.round()).abs() < 1e-6, "{hz}");
        }
        assert_eq!(OUTPUT_BINS.map(cycles), [199, 201, 197, 203]);
    }

    // ---------------------------------------------------------------------------
    // Cubic
    // ---------------------------------------------------------------------------

    // sqrt(4/3 x 5/16) = 0.6455 V at the input gives 3.227 V peak, 104.2 mW
    #[test]
    fn cubic_intercept_and_slope() {
        let known = known_oip3_dbm(A1, A3);
        assert!((known - 20.177).abs() < 0.001, "{known}");

        let figures = Synthetic::cubic(A1, A3).measure().unwrap();
        let oip3 = figure(&figures, "oip3_2g_dbm");
        assert!((oip3 - known).abs() < 0.1, "{oip3} against {known}");
        let slope = figure(&figures, "im3_slope");
        assert!((slope - 3.0).abs() < 0.05, "{slope}");
    }

    #[test]
    fn expansive_cubic_gives_the_same_intercept() {
        let figures = Synthetic::cubic(A1, -A3).measure().unwrap();
        let oip3 = figure(&figures, "oip3_2g_dbm");
        assert!((oip3 - known_oip3_dbm(A1, A3)).abs() < 0.1, "{oip3}");
    }

    // An extra tone in phase with the product on one side makes that
    // product three times larger, so that side's intercept falls by
    // 20 log10(3) / 2 = 4.77 dB and the other side stays at the known value.
    #[test]
    fn worse_side_is_taken_in_both_orders() {
        let known = known_oip3_dbm(A1, A3);
        let product = 2.0 * 0.75 * A3 * Synthetic::cubic(A1, A3).low_port_v().powi(3);
        for (hz, worse_lower) in [(LOWER_IM3_HZ, true), (UPPER_IM3_HZ, false)] {
            let mut case = Synthetic::cubic(A1, A3);
            case.extra.push((hz, product));
            let (_scratch, record) = case.record();
            let record = record.unwrap();
            let sides = record.window(LOW_START_S).unwrap().oip3_dbm();
            let (worse, better) = if worse_lower { (sides.lower, sides.upper) } else { (sides.upper, sides.lower) };
            assert!((worse - (known - 4.771)).abs() < 0.1, "{sides:?}");
            assert!((better - known).abs() < 0.1, "{sides:?}");

            let figures = figures(&record).unwrap();
            assert_eq!(figure(&figures, "oip3_2g_dbm"), worse);
        }
    }

    // ---------------------------------------------------------------------------
    // Time grid
    // ---------------------------------------------------------------------------

    #[test]
    fn moved_sample_just_past_the_tolerance_fails() {
        let mut case = Synthetic::cubic(A1, A3);
        case.moved = Some((5000, 0.9 * STEP_TOLERANCE));
        assert!(case.measure().is_ok());
        case.moved = Some((5000, 1.1 * STEP_TOLERANCE));
        assert!(error(case.measure()).contains("departs from the mean step"));
    }

    // the file ends one sample early, so the second window is one short
    #[test]
    fn window_one_sample_short_fails() {
        let mut case = Synthetic::cubic(A1, A3);
        case.end_s = 224.99e-9;
        assert!(case.measure().is_ok());
        case.end_s = 224.98e-9;
        let text = error(case.measure());
        assert!(text.contains("holds 9999 samples"), "{text}");
    }

    // 10501 steps from 20 to 125 ns put a sample at both window starts, and
    // 100 ns is then 10000.95 steps
    #[test]
    fn period_that_is_not_whole_fails() {
        let mut case = Synthetic::cubic(A1, A3);
        case.step_s = 105e-9 / 10501.0;
        case.offset_s = 20e-9 - 2000.0 * case.step_s;
        let text = error(case.measure());
        assert!(text.contains("holds 10001 samples") && text.contains("not one whole period"), "{text}");
    }

    #[test]
    fn window_start_between_samples_fails() {
        let mut case = Synthetic::cubic(A1, A3);
        case.offset_s = -5e-12;
        assert!(error(case.measure()).contains("no sample at the window start of 20 ns"));
    }

    // 1 / (2 x 2.03 GHz) is 246.3 ps, and 100 ns holds 400 steps of 250 ps
    // or 500 of 200 ps
    #[test]
    fn coarse_step_fails() {
        let mut case = Synthetic::cubic(A1, A3);
        case.step_s = 200e-12;
        let figures = case.measure().unwrap();
        assert!((figure(&figures, "oip3_2g_dbm") - known_oip3_dbm(A1, A3)).abs() < 0.1);
        case.step_s = 250e-12;
        assert!(error(case.measure()).contains("cannot resolve"));
    }

    // ---------------------------------------------------------------------------
    // Floors and levels
    // ---------------------------------------------------------------------------

    #[test]
    fn linear_block_has_no_intercept() {
        let text = error(Synthetic::cubic(A1, 0.0).measure());
        assert!(text.contains("below the floor") && text.contains("dBc"), "{text}");
    }

    // products of a linear block put in by hand either side of the floor
    #[test]
    fn product_just_below_the_floor_fails() {
        let tone = A1 * Synthetic::cubic(A1, 0.0).low_port_v();
        for (dbc, passes) in [(IM3_FLOOR_DBC + 1.0, true), (IM3_FLOOR_DBC - 1.0, false)] {
            for hz in [LOWER_IM3_HZ, UPPER_IM3_HZ] {
                let mut case = Synthetic::cubic(A1, 0.0);
                case.extra = vec![(LOWER_IM3_HZ, 1e-3 * tone), (UPPER_IM3_HZ, 1e-3 * tone)];
                case.extra.retain(|&(other, _)| other != hz);
                case.extra.push((hz, tone * 10f64.powf(dbc / 20.0)));
                assert_eq!(case.measure().is_ok(), passes, "{dbc} dBc at {hz} Hz");
            }
        }
    }

    // the gain is scaled so that the output tones sit 5 percent either side
    // of the floor at the low level
    #[test]
    fn output_tone_just_below_the_floor_fails() {
        let port = Synthetic::cubic(A1, A3).low_port_v();
        for (share, passes) in [(1.05, true), (0.95, false)] {
            let a1 = share * TONE_FLOOR_V / port;
            let text = Synthetic::cubic(a1, a1 * A3 / A1).measure();
            assert_eq!(text.is_ok(), passes, "{share}");
        }
        let text = error(Synthetic::cubic(0.0, 0.0).measure());
        assert!(text.contains("output tone"), "{text}");
    }

    #[test]
    fn level_step_just_below_the_minimum_fails() {
        let mut case = Synthetic::cubic(A1, A3);
        case.level_step_db = LEVEL_STEP_MIN_DB + 0.1;
        let figures = case.measure().unwrap();
        assert!((figure(&figures, "im3_slope") - 3.0).abs() < 0.05);
        case.level_step_db = LEVEL_STEP_MIN_DB - 0.1;
        assert!(error(case.measure()).contains("rises by"));
        case.level_step_db = -10.0;
        assert!(case.measure().is_err());
    }

    #[test]
    fn bad_files_fail_and_name_the_file() {
        each_fails(DATA, measure);
    }

    // ---------------------------------------------------------------------------
    // Behavioural cubic in the deck
    // ---------------------------------------------------------------------------

    // The cell drives 50 ohm from a source of 2 a1 x + 2 a3 x^3, and the
    // load halves it, so the load sees the cubic of A1 and A3.
    #[test]
    fn behavioural_cubic_in_the_deck() {
        let cell = format!(
            ".subckt darlington in out vcc vss\n\
             rin   in    vss  50\n\
             bamp  drive vss  v = {} * v(in) + {} * v(in) * v(in) * v(in)\n\
             rout  drive out  50\n\
             .ends\n",
            2.0 * A1,
            2.0 * A3
        );
        let run = run_bench("twotone", &cell, &[]);
        let figures = measure(&run.0).unwrap();
        let oip3 = figure(&figures, "oip3_2g_dbm");
        let known = known_oip3_dbm(A1, A3);
        assert!((oip3 - known).abs() < 0.2, "{oip3} against {known}");
        let slope = figure(&figures, "im3_slope");
        assert!((slope - 3.0).abs() < 0.05, "{slope}");
    }
}
