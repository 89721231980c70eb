// ---------------------------------------------------------------------------
// noise.rs : noise figure at 2 GHz
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::analysis::twoport::Z0_OHM;
use crate::spice::data::Table;

pub const DATA: &str = "noise.dat";
pub const NOISE_HZ: f64 = 2.0e9;

const BOLTZMANN: f64 = 1.380_649e-23;
const T0_K: f64 = 290.0;

/// Noise figure at 2 GHz from the input-referred noise of a run whose
/// source resistor is noiseless, referred to a 290 K source. The density is
/// interpolated linearly in log density against log frequency.
pub fn noise_figure_db(dir: &Path) -> Result<f64> {
    let path = dir.join(DATA);
    let table = Table::read(&path)?;
    let frequency = table.real("frequency")?;
    let inoise = table.real("inoise_spectrum")?;

    if frequency[0] <= 0.0 {
        bail!("{}: first frequency {} Hz is not positive", path.display(), frequency[0]);
    }
    if let Some(pair) = frequency.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("{}: frequency does not rise at {} Hz", path.display(), pair[1]);
    }

    let index = frequency
        .windows(2)
        .position(|pair| pair[0] <= NOISE_HZ && NOISE_HZ <= pair[1])
        .with_context(|| format!("{}: the sweep does not hold {} GHz", path.display(), NOISE_HZ / 1e9))?;
    let weight = (NOISE_HZ / frequency[index]).ln() / (frequency[index + 1] / frequency[index]).ln();
    let density = (inoise[index].ln() + weight * (inoise[index + 1].ln() - inoise[index].ln())).exp();
    if !(density > 0.0) {
        bail!("{}: input noise of {density} at {} GHz", path.display(), NOISE_HZ / 1e9);
    }
    Ok(10.0 * (1.0 + density.powi(2) / (4.0 * BOLTZMANN * T0_K * Z0_OHM)).log10())
}

pub fn measure(dir: &Path) -> Result<Vec<(String, f64)>> {
    Ok(vec![("nf_2g_db".to_string(), noise_figure_db(dir)?)])
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::cases::{dir, each_fails, run_bench};
    use crate::spice::{scratch, Scratch};
    use std::fs;

    fn written(name: &str, text: &str) -> Scratch {
        let scratch = scratch(&format!("noise-{name}"));
        fs::write(scratch.0.join(DATA), text).unwrap();
        scratch
    }

    // the case holds an input noise of sqrt(4 k 290 K 50 ohm) at 2 GHz, the
    // source's own noise, so F = 2 and NF = 3.0103 dB; at 1 GHz it holds
    // half that density, which an index off by one would pick up (0.97 dB)
    #[test]
    fn noise_figure_of_a_doubled_source() {
        let nf = noise_figure_db(&dir("noise_3db")).unwrap();
        assert!((nf - 3.0103).abs() < 1e-3, "{nf}");
        let figures = measure(&dir("noise_3db")).unwrap();
        assert_eq!(figures[0].0, "nf_2g_db");
        assert_eq!(figures[0].1, nf);
    }

    #[test]
    fn sweep_that_misses_two_gigahertz_fails() {
        let error = format!("{:#}", measure(&dir("noise_short")).unwrap_err());
        assert!(error.contains("does not hold 2 GHz"), "{error}");

        // last point just short of 2 GHz
        let case = written("below", " frequency inoise_spectrum\n 1.0e9 1.0e-9\n 1.999e9 1.0e-9\n");
        assert!(measure(&case.0).is_err());
        let case = written("reaches", " frequency inoise_spectrum\n 1.0e9 1.0e-9\n 2.0e9 1.0e-9\n");
        assert!(measure(&case.0).is_ok());
    }

    #[test]
    fn falling_frequency_and_zero_noise_fail() {
        let case = written("falling", " frequency inoise_spectrum\n 4.0e9 1.0e-9\n 2.0e9 1.0e-9\n 1.0e9 1.0e-9\n");
        assert!(format!("{:#}", measure(&case.0).unwrap_err()).contains("does not rise"));
        let case = written("zero", " frequency inoise_spectrum\n 1.0e9 0.0\n 4.0e9 0.0\n");
        assert!(measure(&case.0).is_err());
        let case = written("negative", " frequency inoise_spectrum\n 1.0e9 -1.0e-9\n 4.0e9 -1.0e-9\n");
        assert!(measure(&case.0).is_err());
    }

    #[test]
    fn bad_files_fail_and_name_the_file() {
        each_fails(DATA, measure);
    }

    // ---------------------------------------------------------------------------
    // Matched pad in the deck
    // ---------------------------------------------------------------------------

    // A matched T pad of loss L (power ratio) has series arms of
    // Z0 (K - 1) / (K + 1) and a shunt arm of 2 Z0 K / (K^2 - 1) with
    // K = sqrt(L). The deck takes the temperature from signoff, so the cell
    // text carries its own .temp line.
    fn pad(loss_db: f64, temp_c: f64) -> String {
        let k = 10f64.powf(loss_db / 20.0);
        let series = Z0_OHM * (k - 1.0) / (k + 1.0);
        let shunt = 2.0 * Z0_OHM * k / (k * k - 1.0);
        format!(
            ".temp {temp_c}\n\
             .subckt darlington in out vcc vss\n\
             rseries1 in   mid  {series:.9}\n\
             rshunt   mid  vss  {shunt:.9}\n\
             rseries2 mid  out  {series:.9}\n\
             .ends\n"
        )
    }

    fn pad_figure(loss_db: f64, temp_c: f64) -> f64 {
        let run = run_bench("noise", &pad(loss_db, temp_c), &[]);
        let figures = measure(&run.0).unwrap();
        figures[0].1
    }

    // at 290 K a matched pad's noise figure is its loss
    #[test]
    fn pad_at_290_kelvin_gives_its_loss() {
        let nf = pad_figure(6.0, 290.0 - 273.15);
        assert!((nf - 6.0).abs() < 0.02, "{nf}");
    }

    // F = 1 + (L - 1) T / 290 K, because the source stays at 290 K
    #[test]
    fn hot_pad_counts_its_own_temperature() {
        let loss = 10f64.powf(0.6);
        let expected = 10.0 * (1.0 + (loss - 1.0) * 398.15 / 290.0).log10();
        let nf = pad_figure(6.0, 125.0);
        assert!((nf - expected).abs() < 0.02, "{nf} against {expected}");
    }
}
