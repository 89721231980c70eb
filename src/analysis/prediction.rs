// ---------------------------------------------------------------------------
// prediction.rs : predicted figures of one design at one corner
// ---------------------------------------------------------------------------

use anyhow::Result;

pub const REFERENCE_HZ: f64 = 1.0e9;

// The comparison sweeps ngspice to the same frequency, far enough that the
// bandwidth of each compared circuit falls inside it.
pub const HIGHEST_HZ: f64 = 100.0e9;
pub const DROP_DB: f64 = 3.0;
const POINTS_PER_DECADE: f64 = 200.0;

/// Figures that the analysis predicts and `letloop compare` sets against
/// ngspice. Resistances are the real parts at the reference frequency.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Prediction {
    /// S21 at 1 GHz, dB
    pub s21_db: f64,
    /// Input resistance at 1 GHz, ohm
    pub rin_ohm: f64,
    /// Output resistance at 1 GHz, ohm
    pub rout_ohm: f64,
    /// First frequency above 1 GHz where S21 falls 3 dB below its 1 GHz value
    pub bandwidth: Bandwidth,
    /// Phase margin of the loop transmission, degrees
    pub phase_margin_deg: f64,
}

/// First frequency above 1 GHz where S21 falls 3 dB below its 1 GHz value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bandwidth {
    pub hz: f64,
    /// False when S21 stays within 3 dB up to the end of the span searched,
    /// and `hz` is that end.
    pub crossed: bool,
}

// Linear in dB against log frequency between grid points, as the sp bench
// reads ngspice data.
pub fn bandwidth(gain_db: impl Fn(f64) -> Result<f64>) -> Result<Bandwidth> {
    let reference = gain_db(REFERENCE_HZ)?;
    let target = reference - DROP_DB;
    let steps = ((HIGHEST_HZ / REFERENCE_HZ).log10() * POINTS_PER_DECADE).ceil() as usize;

    let mut previous = (REFERENCE_HZ, reference);
    for step in 1..=steps {
        let hz = (REFERENCE_HZ * 10f64.powf(step as f64 / POINTS_PER_DECADE)).min(HIGHEST_HZ);
        let value = gain_db(hz)?;
        if value <= target {
            let weight = (previous.1 - target) / (previous.1 - value);
            return Ok(Bandwidth { hz: previous.0 * (hz / previous.0).powf(weight), crossed: true });
        }
        previous = (hz, value);
    }
    Ok(Bandwidth { hz: HIGHEST_HZ, crossed: false })
}

#[cfg(test)]
mod tests {
    use super::*;

    // single pole at 10 GHz: 3 dB down at 10 GHz, less the 0.04 dB that the
    // 1 GHz reference has already lost
    #[test]
    fn bandwidth_of_single_pole() {
        let found = bandwidth(|f| Ok(-10.0 * (1.0 + (f / 10.0e9).powi(2)).log10())).unwrap();
        assert!(found.crossed);
        let expected = 10.0e9 * (10f64.powf(0.1 * (3.0 + 10.0 * 1.01f64.log10())) - 1.0).sqrt();
        assert!((found.hz / expected - 1.0).abs() < 1e-3, "{} {expected}", found.hz);
        let flat = bandwidth(|_| Ok(0.0)).unwrap();
        assert_eq!(flat, Bandwidth { hz: HIGHEST_HZ, crossed: false });
    }

    #[test]
    fn failed_gain_fails() {
        assert!(bandwidth(|f| if f > 5e9 { anyhow::bail!("no solve") } else { Ok(0.0) }).is_err());
    }
}
