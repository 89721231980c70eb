// ---------------------------------------------------------------------------
// loopgain.rs : figures of a return ratio over the loop-gain sweep
// ---------------------------------------------------------------------------
// The loop-gain bench (tb/loopgain.sp) and the analysis state the return
// ratio -T at the same frequencies, and both reduce it to the figures
// below with the same code, so that the comparison sets like against like.
// The return ratio is positive at mid-band for the block's negative
// feedback, and 1 - T = 1 + (-T).

use anyhow::{bail, Context, Result};
use num_complex::Complex64;

/// Sweep of the bench: 40 points a decade from 10 MHz to 100 GHz
pub const START_HZ: f64 = 10.0e6;
pub const STOP_HZ: f64 = 100.0e9;
pub const POINTS_PER_DECADE: usize = 40;

/// Frequencies at which the terminated loop's magnitude and phase are given
pub const LOOP_HZ: [f64; 4] = [0.1e9, 1.0e9, 3.0e9, 10.0e9];
/// Names of |T| and of the phase of -T at LOOP_HZ, for the bench's post
/// and the comparison alike
pub const MAGNITUDE_KEYS: [&str; 4] = ["t_mag_0g1", "t_mag_1g", "t_mag_3g", "t_mag_10g"];
pub const PHASE_KEYS: [&str; 4] = ["t_phase_0g1", "t_phase_1g", "t_phase_3g", "t_phase_10g"];

/// Share of a frequency within which a sample counts as the sweep's end
const END_TOLERANCE: f64 = 1e-6;

/// The sweep's frequencies, as ngspice's dec sweep places them.
pub fn sweep() -> Vec<f64> {
    let decades = (STOP_HZ / START_HZ).log10().round() as usize;
    (0..=decades * POINTS_PER_DECADE)
        .map(|k| START_HZ * 10f64.powf(k as f64 / POINTS_PER_DECADE as f64))
        .collect()
}

/// The three terminations of the bench, in the order of its copies.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Termination {
    /// Both ports in 50 ohm
    Ported,
    /// IN open, OUT in 50 ohm
    InOpen,
    /// OUT open, IN in 50 ohm
    OutOpen,
}

impl Termination {
    pub const ALL: [Termination; 3] = [Termination::Ported, Termination::InOpen, Termination::OutOpen];

    pub fn key(self) -> &'static str {
        match self {
            Termination::Ported => "ported",
            Termination::InOpen => "in_open",
            Termination::OutOpen => "out_open",
        }
    }

    /// Place in Termination::ALL, and in every list of figures kept in
    /// that order
    pub fn index(self) -> usize {
        match self {
            Termination::Ported => 0,
            Termination::InOpen => 1,
            Termination::OutOpen => 2,
        }
    }

    /// Copy of the block in tb/loopgain.sp
    pub fn instance(self) -> &'static str {
        match self {
            Termination::Ported => "xboth",
            Termination::InOpen => "xinopen",
            Termination::OutOpen => "xoutopen",
        }
    }
}

/// Where |T| falls through 1.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Unity {
    /// First fall through 1, and 180 degrees plus the phase of -T there
    At { hz: f64, margin_deg: f64 },
    /// |T| stays below 1 over the whole sweep
    StaysBelow,
    /// |T| reaches 1 but does not fall through it by the end of the sweep
    NoFall,
}

impl Unity {
    pub fn note(self) -> &'static str {
        match self {
            Unity::At { .. } => "",
            Unity::StaysBelow => "absent: |T| stays below 1 from 10 MHz to 100 GHz",
            Unity::NoFall => "absent: |T| does not fall through 1 by 100 GHz",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoopFigures {
    /// |T| at LOOP_HZ
    pub magnitude: [f64; 4],
    /// Phase of -T at LOOP_HZ in degrees, followed continuously from the
    /// start of the sweep
    pub phase_deg: [f64; 4],
    /// Smallest |1 - T| over the sweep and its frequency
    pub min_one_minus_t: f64,
    pub min_hz: f64,
    pub unity: Unity,
}

/// Phase of each sample in degrees, followed from the first sample's
/// principal value without a jump larger than 180 degrees.
fn unwrapped_phase(values: &[Complex64]) -> Vec<f64> {
    let mut phases: Vec<f64> = Vec::with_capacity(values.len());
    for value in values {
        let principal = value.arg().to_degrees();
        let phase = match phases.last() {
            None => principal,
            Some(&before) => {
                let step = (principal - before).rem_euclid(360.0);
                before + if step > 180.0 { step - 360.0 } else { step }
            }
        };
        phases.push(phase);
    }
    phases
}

impl LoopFigures {
    /// Figures of the return ratio -T sampled at rising frequencies that
    /// span 10 MHz to 100 GHz. Magnitude is interpolated linearly in log
    /// magnitude and phase linearly, both against log frequency.
    pub fn from_samples(frequency: &[f64], return_ratio: &[Complex64]) -> Result<LoopFigures> {
        if frequency.len() != return_ratio.len() {
            bail!("{} frequencies against {} values", frequency.len(), return_ratio.len());
        }
        if frequency.len() < 2 {
            bail!("{} samples, a sweep needs two or more", frequency.len());
        }
        if let Some(pair) = frequency.windows(2).find(|pair| !(pair[1] > pair[0])) {
            bail!("frequency does not rise at {} Hz", pair[1]);
        }
        let (first, last) = (frequency[0], frequency[frequency.len() - 1]);
        if !(first > 0.0 && first <= START_HZ * (1.0 + END_TOLERANCE)) {
            bail!("the sweep starts at {first} Hz, not at {START_HZ} Hz");
        }
        if !(last >= STOP_HZ * (1.0 - END_TOLERANCE)) {
            bail!("the sweep ends at {last} Hz, before {STOP_HZ} Hz");
        }
        if let Some((f, value)) = frequency.iter().zip(return_ratio).find(|(_, v)| !(v.is_finite() && v.norm() > 0.0)) {
            bail!("return ratio {value} at {f} Hz");
        }

        let log_f: Vec<f64> = frequency.iter().map(|f| f.ln()).collect();
        let log_m: Vec<f64> = return_ratio.iter().map(|v| v.norm().ln()).collect();
        let phase = unwrapped_phase(return_ratio);

        let at = |f: f64| -> Result<(f64, f64)> {
            let k = frequency
                .windows(2)
                .position(|pair| pair[0] <= f && f <= pair[1])
                .with_context(|| format!("the sweep does not hold {f} Hz"))?;
            let weight = (f.ln() - log_f[k]) / (log_f[k + 1] - log_f[k]);
            let magnitude = (log_m[k] + weight * (log_m[k + 1] - log_m[k])).exp();
            Ok((magnitude, phase[k] + weight * (phase[k + 1] - phase[k])))
        };
        let mut magnitude = [0.0; 4];
        let mut phase_deg = [0.0; 4];
        for (i, &f) in LOOP_HZ.iter().enumerate() {
            (magnitude[i], phase_deg[i]) = at(f)?;
        }

        // 1 - T = 1 + (-T); the first of equals is kept
        let (mut min_one_minus_t, mut min_hz) = (f64::INFINITY, f64::NAN);
        for (f, value) in frequency.iter().zip(return_ratio) {
            let distance = (Complex64::new(1.0, 0.0) + value).norm();
            if distance < min_one_minus_t {
                (min_one_minus_t, min_hz) = (distance, *f);
            }
        }

        let mut unity = if log_m.iter().all(|&m| m < 0.0) { Unity::StaysBelow } else { Unity::NoFall };
        for k in 0..frequency.len() - 1 {
            if log_m[k] >= 0.0 && log_m[k + 1] < 0.0 {
                let weight = log_m[k] / (log_m[k] - log_m[k + 1]);
                let hz = (log_f[k] + weight * (log_f[k + 1] - log_f[k])).exp();
                let margin_deg = 180.0 + phase[k] + weight * (phase[k + 1] - phase[k]);
                unity = Unity::At { hz, margin_deg };
                break;
            }
        }

        Ok(LoopFigures { magnitude, phase_deg, min_one_minus_t, min_hz, unity })
    }

    /// Figures of a return ratio given as a function of frequency, sampled
    /// at the bench's sweep.
    pub fn of(return_ratio: impl Fn(f64) -> Complex64) -> Result<LoopFigures> {
        let frequency = sweep();
        let values: Vec<Complex64> = frequency.iter().map(|&f| return_ratio(f)).collect();
        LoopFigures::from_samples(&frequency, &values)
    }
}

/// Difference of two phases in degrees, brought into -180 to 180.
pub fn phase_difference(a: f64, b: f64) -> f64 {
    let d = (a - b).rem_euclid(360.0);
    if d > 180.0 {
        d - 360.0
    } else {
        d
    }
}

/// Return ratio of a loop of mid-band gain `gain` with real poles at
/// `poles` Hz, for tests and hand checks.
#[cfg(test)]
pub(crate) fn two_pole(gain: f64, poles: [f64; 2], f: f64) -> Complex64 {
    let factor = |p: f64| Complex64::new(1.0, f / p);
    Complex64::new(gain, 0.0) / (factor(poles[0]) * factor(poles[1]))
}

/// Unity crossing and phase margin of `two_pole` by hand: |R| = 1 solved
/// for f^2 as a quadratic, and 180 degrees less both poles' phase there.
#[cfg(test)]
pub(crate) fn two_pole_unity(gain: f64, poles: [f64; 2]) -> (f64, f64) {
    let (a, b) = (poles[0].powi(2), poles[1].powi(2));
    // (1 + x/a)(1 + x/b) = gain^2 with x = f^2
    let (qa, qb, qc) = (1.0 / (a * b), 1.0 / a + 1.0 / b, 1.0 - gain * gain);
    let x = (-qb + (qb * qb - 4.0 * qa * qc).sqrt()) / (2.0 * qa);
    let hz = x.sqrt();
    let margin = 180.0 - (hz / poles[0]).atan().to_degrees() - (hz / poles[1]).atan().to_degrees();
    (hz, margin)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn index_is_the_place_in_all() {
        for (i, termination) in Termination::ALL.iter().enumerate() {
            assert_eq!(termination.index(), i);
        }
    }

    #[test]
    fn sweep_ends_on_the_bench_grid() {
        let f = sweep();
        assert_eq!(f.len(), 161);
        assert!((f[0] - 10e6).abs() < 1e-3);
        assert!((f[160] / 100e9 - 1.0).abs() < 1e-12);
        assert!((f[40] / 100e6 - 1.0).abs() < 1e-12);
    }

    // gain 6 with poles at 1 and 5 GHz
    #[test]
    fn two_pole_loop_by_hand() {
        let (gain, poles) = (6.0, [1.0e9, 5.0e9]);
        let figures = LoopFigures::of(|f| two_pole(gain, poles, f)).unwrap();
        let (hz, margin) = two_pole_unity(gain, poles);
        // by hand: x = f^2 in GHz^2 solves x^2/25 + 1.04 x - 35 = 0
        let x: f64 = (-1.04 + (1.04f64 * 1.04 + 4.0 * 35.0 / 25.0).sqrt()) / (2.0 / 25.0);
        assert!((hz / (x.sqrt() * 1e9) - 1.0).abs() < 1e-12);
        let Unity::At { hz: found, margin_deg } = figures.unity else { panic!("{:?}", figures.unity) };
        assert!((found / hz - 1.0).abs() < 1e-3, "{found} {hz}");
        assert!((margin_deg - margin).abs() < 0.1, "{margin_deg} {margin}");
        for (i, &f) in LOOP_HZ.iter().enumerate() {
            let exact = two_pole(gain, poles, f);
            assert!((figures.magnitude[i] / exact.norm() - 1.0).abs() < 1e-3, "{f}");
            assert!((figures.phase_deg[i] - exact.arg().to_degrees()).abs() < 0.1, "{f}");
        }
        // phase keeps falling past -180 without a jump
        let deep = LoopFigures::of(|f| two_pole(6.0, [1e8, 2e8], f) * Complex64::new(0.0, -1.0)).unwrap();
        assert!(deep.phase_deg[3] < -260.0, "{:?}", deep.phase_deg);
        // |1 + R| is smallest where R comes nearest -1
        let exact = (0..100_000)
            .map(|k| 1e7 * 10f64.powf(k as f64 / 25_000.0))
            .map(|f| (Complex64::new(1.0, 0.0) + two_pole(gain, poles, f)).norm())
            .fold(f64::INFINITY, f64::min);
        assert!(figures.min_one_minus_t >= exact - 1e-9 && figures.min_one_minus_t < exact * 1.01);
    }

    #[test]
    fn loop_below_one_has_no_crossing() {
        let figures = LoopFigures::of(|f| two_pole(0.5, [1.0e9, 5.0e9], f)).unwrap();
        assert_eq!(figures.unity, Unity::StaysBelow);
        let flat = LoopFigures::of(|_| Complex64::new(3.0, 0.0)).unwrap();
        assert_eq!(flat.unity, Unity::NoFall);
        assert!(!Unity::StaysBelow.note().is_empty());
    }

    // the first fall through 1 is kept, whichever way the later ones go
    #[test]
    fn first_crossing_is_kept() {
        let twice = |f: f64| {
            if f < 1e9 {
                Complex64::new(2.0, 0.0)
            } else if f < 1e10 {
                Complex64::new(0.5, 0.0)
            } else if f < 3e10 {
                Complex64::new(2.0, 0.0)
            } else {
                Complex64::new(0.5, 0.0)
            }
        };
        let Unity::At { hz, .. } = LoopFigures::of(twice).unwrap().unity else { panic!() };
        assert!(hz > 0.9e9 && hz < 1.1e9, "{hz}");
    }

    #[test]
    fn truncated_or_damaged_sweep_fails() {
        let f = sweep();
        let values: Vec<Complex64> = f.iter().map(|&f| two_pole(6.0, [1e9, 5e9], f)).collect();
        let short = f.len() - 1;
        assert!(LoopFigures::from_samples(&f[..short], &values[..short]).unwrap_err().to_string().contains("ends at"));
        assert!(LoopFigures::from_samples(&f[1..], &values[1..]).unwrap_err().to_string().contains("starts at"));
        assert!(LoopFigures::from_samples(&f, &values[1..]).is_err());
        let mut nan = values.clone();
        nan[50] = Complex64::new(f64::NAN, 0.0);
        assert!(LoopFigures::from_samples(&f, &nan).is_err());
        let mut zero = values.clone();
        zero[50] = Complex64::new(0.0, 0.0);
        assert!(LoopFigures::from_samples(&f, &zero).is_err());
        let mut back = f.clone();
        back.swap(10, 11);
        assert!(LoopFigures::from_samples(&back, &values).unwrap_err().to_string().contains("does not rise"));
    }

    #[test]
    fn phase_difference_wraps() {
        assert_eq!(phase_difference(-175.0, 175.0), 10.0);
        assert_eq!(phase_difference(175.0, -175.0), -10.0);
        assert_eq!(phase_difference(-20.0, 10.0), -30.0);
    }
}
