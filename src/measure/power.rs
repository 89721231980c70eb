// ---------------------------------------------------------------------------
// power.rs : tone power in dBm at 50 ohm ports
// ---------------------------------------------------------------------------

use crate::analysis::twoport::Z0_OHM;

pub const MILLIWATT: f64 = 1e-3;

/// Power delivered into Z0 by a tone of this peak amplitude.
pub fn delivered_dbm(peak_v: f64) -> f64 {
    10.0 * (peak_v * peak_v / (2.0 * Z0_OHM) / MILLIWATT).log10()
}

/// Available power of a source of this open-circuit peak amplitude behind Z0.
pub fn available_dbm(peak_v: f64) -> f64 {
    10.0 * (peak_v * peak_v / (8.0 * Z0_OHM) / MILLIWATT).log10()
}

#[cfg(test)]
mod tests {
    use super::*;

    // 0.1 V peak into 50 ohm is 0.1 mW; 0.2 V behind 50 ohm offers the same
    #[test]
    fn power_conversions() {
        assert!((delivered_dbm(0.1) + 10.0).abs() < 1e-12);
        assert!((available_dbm(0.2) + 10.0).abs() < 1e-12);
    }
}
