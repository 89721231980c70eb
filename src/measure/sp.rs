// ---------------------------------------------------------------------------
// sp.rs : S-parameter bench figures
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

pub use crate::analysis::prediction::Bandwidth;
use crate::analysis::twoport::{db, mu, rollett_k, s_matrix, SMatrix};
use crate::spice::data::Table;

pub const DATA: &str = "sparam.dat";
pub const TOUCHSTONE: &str = "darlington.s2p";

// ---------------------------------------------------------------------------
// Frequency plan
// ---------------------------------------------------------------------------

pub const SWEEP_LOW_HZ: f64 = 0.05e9;
pub const SWEEP_HIGH_HZ: f64 = 30.0e9;
pub const BAND_LOW_HZ: f64 = 0.1e9;
pub const BAND_HIGH_HZ: f64 = 6.0e9;
pub const REFERENCE_HZ: f64 = 1.0e9;
pub const DROP_DB: f64 = 3.0;

// ngspice places dec points on a float grid, so an end point that should
// land on a limit can sit a few ppb inside it
const EDGE_TOLERANCE: f64 = 1e-6;

const INPUT: usize = 0;
const OUTPUT: usize = 1;

// ---------------------------------------------------------------------------
// Sweep
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Sweep {
    pub path: PathBuf,
    pub frequency: Vec<f64>,
    pub s: Vec<SMatrix>,
}


impl Sweep {
    pub fn read(path: &Path) -> Result<Sweep> {
        let table = Table::read(path)?;
        let frequency = table.real("frequency")?;
        let s11 = table.complex("S_1_1")?;
        let s21 = table.complex("S_2_1")?;
        let s12 = table.complex("S_1_2")?;
        let s22 = table.complex("S_2_2")?;

        let s = (0..frequency.len())
            .map(|index| s_matrix(s11[index], s21[index], s12[index], s22[index]))
            .collect();
        Sweep::new(path, frequency, s)
    }

    pub fn new(path: &Path, frequency: Vec<f64>, s: Vec<SMatrix>) -> Result<Sweep> {
        let name = path.display();
        if frequency.len() != s.len() || frequency.len() < 2 {
            bail!(
                "{name}: {} frequencies against {} S-matrices",
                frequency.len(),
                s.len()
            );
        }
        if frequency[0] <= 0.0 {
            bail!(
                "{name}: first frequency {} Hz is not positive",
                frequency[0]
            );
        }
        if let Some(pair) = frequency.windows(2).find(|pair| pair[1] <= pair[0]) {
            bail!("{name}: frequency does not rise at {} Hz", pair[1]);
        }

        // range
        let first = frequency[0];
        let last = frequency[frequency.len() - 1];
        if first > SWEEP_LOW_HZ * (1.0 + EDGE_TOLERANCE)
            || last < SWEEP_HIGH_HZ * (1.0 - EDGE_TOLERANCE)
        {
            bail!(
                "{name}: sweep covers {:.4} to {:.4} GHz, it must reach {} to {} GHz",
                first / 1e9,
                last / 1e9,
                SWEEP_LOW_HZ / 1e9,
                SWEEP_HIGH_HZ / 1e9
            );
        }

        Ok(Sweep {
            path: path.to_path_buf(),
            frequency,
            s,
        })
    }

    // index and log-frequency weight of the segment holding hz
    fn bracket(&self, hz: f64) -> (usize, f64) {
        let last = self.frequency.len() - 1;
        let hz = hz.clamp(self.frequency[0], self.frequency[last]);
        let index = self
            .frequency
            .partition_point(|&point| point <= hz)
            .clamp(1, last)
            - 1;
        let (low, high) = (self.frequency[index], self.frequency[index + 1]);
        (index, (hz / low).ln() / (high / low).ln())
    }

    /// |S| in dB at any frequency, linear in dB against log frequency.
    pub fn db_at(&self, hz: f64, output: usize, input: usize) -> f64 {
        let (index, weight) = self.bracket(hz);
        let low = db(self.s[index][output][input]);
        let high = db(self.s[index + 1][output][input]);
        low + weight * (high - low)
    }

    /// S-matrix at any frequency, linear in log frequency.
    pub fn s_at(&self, hz: f64) -> SMatrix {
        let (index, weight) = self.bracket(hz);
        let (low, high) = (&self.s[index], &self.s[index + 1]);
        let blend = |output: usize, input: usize| {
            low[output][input] + (high[output][input] - low[output][input]) * weight
        };
        s_matrix(blend(0, 0), blend(1, 0), blend(0, 1), blend(1, 1))
    }

    fn inside(&self, low_hz: f64, high_hz: f64) -> impl Iterator<Item = usize> + '_ {
        (0..self.frequency.len())
            .filter(move |&index| self.frequency[index] > low_hz && self.frequency[index] < high_hz)
    }

    /// |S| in dB at both band edges and every point between them.
    pub fn db_in(&self, output: usize, input: usize, low_hz: f64, high_hz: f64) -> Vec<f64> {
        let mut values = vec![
            self.db_at(low_hz, output, input),
            self.db_at(high_hz, output, input),
        ];
        values.extend(
            self.inside(low_hz, high_hz)
                .map(|index| db(self.s[index][output][input])),
        );
        values
    }

    /// Smallest value of a two-port figure at both band edges and every
    /// point between them.
    pub fn least(&self, figure: fn(&SMatrix) -> f64, low_hz: f64, high_hz: f64) -> f64 {
        let mut values = vec![figure(&self.s_at(low_hz)), figure(&self.s_at(high_hz))];
        values.extend(
            self.inside(low_hz, high_hz)
                .map(|index| figure(&self.s[index])),
        );
        values.into_iter().fold(f64::INFINITY, f64::min)
    }

    pub fn s21_reference_db(&self) -> f64 {
        self.db_at(REFERENCE_HZ, OUTPUT, INPUT)
    }

    /// First frequency above 1 GHz where S21 is 3 dB below its 1 GHz value,
    /// searched up to the end of the bench's span.
    pub fn bandwidth(&self) -> Bandwidth {
        self.fall(SWEEP_HIGH_HZ)
    }

    /// The same, searched up to `high_hz`, which the sweep must reach.
    pub fn bandwidth_to(&self, high_hz: f64) -> Result<Bandwidth> {
        let last = self.frequency[self.frequency.len() - 1];
        if last < high_hz * (1.0 - EDGE_TOLERANCE) {
            bail!(
                "{}: sweep ends at {:.4} GHz, it must reach {} GHz",
                self.path.display(),
                last / 1e9,
                high_hz / 1e9
            );
        }
        Ok(self.fall(high_hz))
    }

    fn fall(&self, high_hz: f64) -> Bandwidth {
        let target = self.s21_reference_db() - DROP_DB;
        let mut previous = (REFERENCE_HZ, self.s21_reference_db());

        let points = self
            .inside(REFERENCE_HZ, high_hz)
            .map(|index| (self.frequency[index], db(self.s[index][OUTPUT][INPUT])))
            .chain(std::iter::once((
                high_hz,
                self.db_at(high_hz, OUTPUT, INPUT),
            )));

        for (hz, value) in points {
            if value <= target {
                let weight = (previous.1 - target) / (previous.1 - value);
                let crossing = previous.0 * (hz / previous.0).powf(weight);
                return Bandwidth {
                    hz: crossing,
                    crossed: true,
                };
            }
            previous = (hz, value);
        }
        Bandwidth {
            hz: high_hz,
            crossed: false,
        }
    }

    // Touchstone 1.1, S11 S21 S12 S22 in real and imaginary pairs
    pub fn write_touchstone(&self, path: &Path) -> Result<()> {
        let mut text = String::new();
        text.push_str("! darlington S-parameters from tb/sp.sp\n");
        text.push_str("# Hz S RI R 50\n");
        for (hz, s) in self.frequency.iter().zip(&self.s) {
            write!(text, "{hz:.9e}")?;
            for value in [s[0][0], s[1][0], s[0][1], s[1][1]] {
                write!(text, " {:.9e} {:.9e}", value.re, value.im)?;
            }
            text.push('\n');
        }
        fs::write(path, text).with_context(|| format!("{}: cannot be written", path.display()))
    }
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

pub fn figures(sweep: &Sweep) -> (Vec<(String, f64)>, Bandwidth) {
    let greatest = |values: Vec<f64>| values.into_iter().fold(f64::NEG_INFINITY, f64::max);
    let least = |values: Vec<f64>| values.into_iter().fold(f64::INFINITY, f64::min);

    let gain = sweep.db_in(OUTPUT, INPUT, BAND_LOW_HZ, BAND_HIGH_HZ);
    let bandwidth = sweep.bandwidth();

    let figures = vec![
        ("s21_1g_db", sweep.s21_reference_db()),
        ("bw_3db_ghz", bandwidth.hz / 1e9),
        (
            "s11_max_db",
            greatest(sweep.db_in(INPUT, INPUT, BAND_LOW_HZ, BAND_HIGH_HZ)),
        ),
        (
            "s22_max_db",
            greatest(sweep.db_in(OUTPUT, OUTPUT, BAND_LOW_HZ, BAND_HIGH_HZ)),
        ),
        (
            "s12_max_db",
            greatest(sweep.db_in(INPUT, OUTPUT, BAND_LOW_HZ, BAND_HIGH_HZ)),
        ),
        ("flatness_db", greatest(gain.clone()) - least(gain)),
        ("mu_min", sweep.least(mu, SWEEP_LOW_HZ, SWEEP_HIGH_HZ)),
        ("k_min", sweep.least(rollett_k, SWEEP_LOW_HZ, SWEEP_HIGH_HZ)),
    ];
    let figures = figures
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
    (figures, bandwidth)
}

pub fn measure(dir: &Path) -> Result<Vec<(String, f64)>> {
    let path = dir.join(DATA);
    let sweep = Sweep::read(&path)?;
    let (figures, bandwidth) = self::figures(&sweep);

    if !bandwidth.crossed {
        eprintln!(
            "note: S21 stays within {DROP_DB} dB of its 1 GHz value up to {} GHz, bw_3db_ghz is the sweep limit",
            SWEEP_HIGH_HZ / 1e9
        );
    }

    sweep.write_touchstone(&dir.join(TOUCHSTONE))?;
    Ok(figures)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use num_complex::Complex64;

    fn from_db(value: f64) -> Complex64 {
        Complex64::new(10f64.powf(value / 20.0), 0.0)
    }

    fn grid(per_decade: usize) -> Vec<f64> {
        let steps = (per_decade as f64 * (31.6e9 / SWEEP_LOW_HZ).log10()).floor() as usize;
        (0..=steps)
            .map(|step| SWEEP_LOW_HZ * 10f64.powf(step as f64 / per_decade as f64))
            .collect()
    }

    // flat, matched and stable, with S21 of 15 dB
    fn quiet() -> SMatrix {
        s_matrix(
            from_db(-20.0),
            from_db(15.0),
            from_db(-25.0),
            from_db(-20.0),
        )
    }

    fn sweep(frequency: Vec<f64>, s: Vec<SMatrix>) -> Sweep {
        Sweep::new(Path::new("case/sparam.dat"), frequency, s).unwrap()
    }

    fn figure(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(known, _)| known == name).unwrap().1
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("letloop-sp-{}-{name}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    // quiet but for S21, in dB at each frequency
    fn with_gains(frequency: Vec<f64>, gains: &[f64]) -> Sweep {
        let s = gains
            .iter()
            .map(|&gain| {
                let mut matrix = quiet();
                matrix[1][0] = from_db(gain);
                matrix
            })
            .collect();
        sweep(frequency, s)
    }

    // S21 steps down from 1 GHz by the given drop and comes back up
    fn dip(drop_db: f64) -> Sweep {
        let frequency = vec![0.05e9, 0.5e9, 1.0e9, 2.0e9, 4.0e9, 8.0e9, 16.0e9, 30.0e9];
        with_gains(frequency, &[15.0, 15.0, 15.0, 14.0, 15.0 - drop_db, 14.0, 13.0, 13.0])
    }

    #[test]
    fn drop_of_2_99_db_is_no_crossing() {
        let bandwidth = dip(2.99).bandwidth();
        assert!(!bandwidth.crossed);
        assert_eq!(bandwidth.hz, SWEEP_HIGH_HZ);
    }

    #[test]
    fn drop_of_3_01_db_is_a_crossing() {
        let bandwidth = dip(3.01).bandwidth();
        assert!(bandwidth.crossed);

        // 14 dB at 2 GHz falls to 11.99 dB at 4 GHz, and 12 dB is reached
        // 2/2.01 of the way through the octave
        let hand = 2.0e9 * 2f64.powf(2.0 / 2.01);
        assert!(
            (bandwidth.hz - hand).abs() < 1.0,
            "{} against {hand}",
            bandwidth.hz
        );
    }

    // S21 holds 15 dB to 40 GHz and is 12.5 dB at 60 GHz, so the 12 dB
    // point lies past the bench's 30 GHz, a fifth of the way from 60 to
    // 100 GHz in log frequency
    #[test]
    fn fall_past_the_bench_span() {
        let frequency = vec![0.05e9, 1.0e9, 10.0e9, 30.0e9, 40.0e9, 60.0e9, 100.0e9];
        let sweep = with_gains(frequency, &[15.0, 15.0, 15.0, 15.0, 15.0, 12.5, 10.0]);

        assert!(!sweep.bandwidth().crossed);
        let found = sweep.bandwidth_to(100e9).unwrap();
        assert!(found.crossed);
        let hand = 60e9 * (100.0f64 / 60.0).powf(0.2);
        assert!((found.hz - hand).abs() < 1.0, "{} against {hand}", found.hz);

        let flat = dip(0.0);
        let error = flat.bandwidth_to(100e9).unwrap_err().to_string();
        assert!(error.contains("case/sparam.dat") && error.contains("must reach 100 GHz"), "{error}");
    }

    // single pole
    // S21 = A / (1 + j f/fc) with fc = 5 GHz. The 3 dB point against 1 GHz
    // satisfies 1 + (f/fc)^2 = 10^0.3 (1 + (1/fc)^2), with f and fc in GHz,
    // so f = fc sqrt(10^0.3 x 1.04 - 1) = 5 x sqrt(1.075 073) = 5.184 29 GHz.
    // S21 at 1 GHz is 20 log10(A) - 10 log10(1.04) = 20 - 0.170 333 dB.
    #[test]
    fn single_pole_bandwidth_against_hand_calculation() {
        let corner_ghz = 5.0;
        let frequency = grid(40);
        let s = frequency
            .iter()
            .map(|&hz| {
                let mut matrix = quiet();
                matrix[1][0] =
                    Complex64::new(10.0, 0.0) / Complex64::new(1.0, hz / 1e9 / corner_ghz);
                matrix
            })
            .collect();
        let sweep = sweep(frequency, s);
        let (figures, bandwidth) = figures(&sweep);

        let hand_ghz = corner_ghz * (10f64.powf(0.3) * 1.04 - 1.0).sqrt();
        assert!((hand_ghz - 5.18429).abs() < 1e-5);
        assert!(bandwidth.crossed);
        assert!((figure(&figures, "bw_3db_ghz") - hand_ghz).abs() < 0.005);

        let hand_db = 20.0 - 10.0 * 1.04f64.log10();
        assert!((hand_db - 19.829667).abs() < 1e-6);
        assert!((figure(&figures, "s21_1g_db") - hand_db).abs() < 0.001);
    }

    // reflection peaks at two frequencies, swapped between the cases, and a
    // larger one beyond the band
    #[test]
    fn s11_maximum_in_both_orders() {
        let frequency = vec![0.05e9, 0.2e9, 2.0e9, 4.0e9, 6.0e9, 10.0e9, 30.0e9];
        for (first, second) in [(-12.0, -8.0), (-8.0, -12.0)] {
            let s = frequency
                .iter()
                .map(|&hz| {
                    let mut matrix = quiet();
                    matrix[0][0] = from_db(if hz == 2.0e9 {
                        first
                    } else if hz == 4.0e9 {
                        second
                    } else if hz == 10.0e9 {
                        -3.0
                    } else {
                        -20.0
                    });
                    matrix
                })
                .collect();
            let (figures, _) = figures(&sweep(frequency.clone(), s));
            assert!((figure(&figures, "s11_max_db") + 8.0).abs() < 1e-9);
            assert!((figure(&figures, "s22_max_db") + 20.0).abs() < 1e-9);
        }
    }

    // S11 = 0 gives mu = 1 / (|S22| + |S12 S21|)
    fn with_mu(target: f64) -> SMatrix {
        let s21 = 2.0;
        let s12 = 0.05;
        s_matrix(
            Complex64::new(0.0, 0.0),
            Complex64::new(s21, 0.0),
            Complex64::new(s12, 0.0),
            Complex64::new(1.0 / target - s21 * s12, 0.0),
        )
    }

    #[test]
    fn mu_either_side_of_limit() {
        let frequency = vec![0.05e9, 1.0e9, 12.0e9, 30.0e9];
        for target in [0.999, 1.001] {
            let s = vec![with_mu(1.2), with_mu(1.2), with_mu(target), with_mu(1.2)];
            let (figures, _) = figures(&sweep(frequency.clone(), s));
            let mu_min = figure(&figures, "mu_min");
            assert!((mu_min - target).abs() < 1e-12, "{mu_min}");
            assert_eq!(mu_min > 1.0, target > 1.0);
        }
    }

    #[test]
    fn ports_are_read_in_order() {
        let dir = scratch("order");
        let mut text = String::from(" frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n");
        for hz in [0.05e9, 1.0e9, 6.0e9, 30.0e9] {
            text.push_str(&format!("{hz:e} 0.1 0 5.0 0 0.01 0 0.2 0\n"));
        }
        fs::write(dir.join(DATA), text).unwrap();

        let figures = measure(&dir).unwrap();
        assert!((figure(&figures, "s21_1g_db") - 20.0 * 5f64.log10()).abs() < 1e-9);
        assert!((figure(&figures, "s11_max_db") + 20.0).abs() < 1e-9);
        assert!((figure(&figures, "s12_max_db") + 40.0).abs() < 1e-9);
        assert!((figure(&figures, "s22_max_db") - 20.0 * 0.2f64.log10()).abs() < 1e-9);
        assert_eq!(figure(&figures, "flatness_db"), 0.0);

        let touchstone = fs::read_to_string(dir.join(TOUCHSTONE)).unwrap();
        let row: Vec<f64> = touchstone
            .lines()
            .find(|line| !line.starts_with(['!', '#']))
            .unwrap()
            .split_whitespace()
            .map(|field| field.parse().unwrap())
            .collect();
        assert_eq!(row, vec![0.05e9, 0.1, 0.0, 5.0, 0.0, 0.01, 0.0, 0.2, 0.0]);
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn short_sweep_fails() {
        let frequency = vec![0.05e9, 1.0e9, 20.0e9];
        let error =
            Sweep::new(Path::new("case/sparam.dat"), frequency, vec![quiet(); 3]).unwrap_err();
        assert!(error.to_string().starts_with("case/sparam.dat:"));

        let frequency = vec![0.1e9, 1.0e9, 30.0e9];
        assert!(Sweep::new(Path::new("case/sparam.dat"), frequency, vec![quiet(); 3]).is_err());
    }

    #[test]
    fn bad_files_fail_and_name_the_file() {
        for dir in crate::measure::cases::each_fails(DATA, measure) {
            assert!(!dir.join(TOUCHSTONE).exists());
        }
    }
}
