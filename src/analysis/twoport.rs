// ---------------------------------------------------------------------------
// twoport.rs : two-port gain and stability figures
// ---------------------------------------------------------------------------

use anyhow::{ensure, Result};
use num_complex::Complex64;

/// S-matrix indexed as s[output][input], so s[1][0] is S21.
pub type SMatrix = [[Complex64; 2]; 2];

pub const Z0_OHM: f64 = 50.0;

pub fn s_matrix(s11: Complex64, s21: Complex64, s12: Complex64, s22: Complex64) -> SMatrix {
    [[s11, s12], [s21, s22]]
}

// |S| in dB, G_o of the amplifier lecture notes (20) for S21
pub fn db(value: Complex64) -> f64 {
    20.0 * value.norm().log10()
}

pub fn delta(s: &SMatrix) -> Complex64 {
    s[0][0] * s[1][1] - s[0][1] * s[1][0]
}

// ---------------------------------------------------------------------------
// Input checks
// ---------------------------------------------------------------------------

fn finite(name: &str, value: Complex64) -> Result<()> {
    ensure!(value.is_finite(), "{name} = {value} is not finite");
    Ok(())
}

fn finite_matrix(s: &SMatrix) -> Result<()> {
    finite("S11", s[0][0])?;
    finite("S21", s[1][0])?;
    finite("S12", s[0][1])?;
    finite("S22", s[1][1])
}

fn passive(name: &str, gamma: Complex64) -> Result<()> {
    finite(name, gamma)?;
    ensure!(
        gamma.norm() < 1.0,
        "{name} has magnitude {:.6}, it must be below 1",
        gamma.norm()
    );
    Ok(())
}

fn reference(z0: f64) -> Result<()> {
    ensure!(
        z0.is_finite() && z0 > 0.0,
        "reference impedance {z0} ohm is not positive and finite"
    );
    Ok(())
}

// stability of a unilateral device, the amplifier lecture notes, equation (25)
fn unilateral_ports(s: &SMatrix) -> Result<()> {
    finite_matrix(s)?;
    passive("S11", s[0][0])?;
    passive("S22", s[1][1])
}

fn result(name: &str, value: f64) -> Result<f64> {
    ensure!(
        value.is_finite() && value >= 0.0,
        "{name} came out as {value}"
    );
    Ok(value)
}

// ---------------------------------------------------------------------------
// Reflection and impedance
// ---------------------------------------------------------------------------

pub fn impedance(gamma: Complex64, z0: f64) -> Result<Complex64> {
    finite("Gamma", gamma)?;
    reference(z0)?;
    ensure!(
        gamma != Complex64::new(1.0, 0.0),
        "Gamma = 1 is an open circuit"
    );
    Ok(z0 * (1.0 + gamma) / (1.0 - gamma))
}

pub fn reflection(z: Complex64, z0: f64) -> Result<Complex64> {
    finite("Z", z)?;
    reference(z0)?;
    ensure!(
        z != Complex64::new(-z0, 0.0),
        "Z = {z} ohm has no reflection coefficient against {z0} ohm"
    );
    Ok((z - z0) / (z + z0))
}

/// Re(Z0 (1 + S11) / (1 - S11)), the input resistance with the output
/// terminated in the reference impedance.
pub fn input_resistance(s: &SMatrix, z0: f64) -> Result<f64> {
    finite_matrix(s)?;
    Ok(impedance(s[0][0], z0)?.re)
}

pub fn output_resistance(s: &SMatrix, z0: f64) -> Result<f64> {
    finite_matrix(s)?;
    Ok(impedance(s[1][1], z0)?.re)
}

// ---------------------------------------------------------------------------
// Terminated two-port
// ---------------------------------------------------------------------------

// Gamma_in
/// The amplifier lecture notes use this relation in (15) without numbering
/// it. The load need not be passive.
pub fn input_reflection(s: &SMatrix, gamma_l: Complex64) -> Result<Complex64> {
    finite_matrix(s)?;
    finite("Gamma_L", gamma_l)?;
    let denominator = 1.0 - s[1][1] * gamma_l;
    ensure!(
        denominator.norm() > 0.0,
        "S22 Gamma_L = 1, Gamma_in is unbounded"
    );
    let gamma_in = s[0][0] + s[0][1] * s[1][0] * gamma_l / denominator;
    finite("Gamma_in", gamma_in)?;
    Ok(gamma_in)
}

// Gamma_out
/// The amplifier lecture notes use this relation in (16) without numbering
/// it. The source need not be passive.
pub fn output_reflection(s: &SMatrix, gamma_s: Complex64) -> Result<Complex64> {
    finite_matrix(s)?;
    finite("Gamma_S", gamma_s)?;
    let denominator = 1.0 - s[0][0] * gamma_s;
    ensure!(
        denominator.norm() > 0.0,
        "S11 Gamma_S = 1, Gamma_out is unbounded"
    );
    let gamma_out = s[1][1] + s[0][1] * s[1][0] * gamma_s / denominator;
    finite("Gamma_out", gamma_out)?;
    Ok(gamma_out)
}

// A port with |Gamma| of 1 or more shows no positive resistance, and the
// gain there is not defined. Both ports are checked for (15) and (16) alike,
// so the two forms fail together.
fn terminated(
    s: &SMatrix,
    gamma_s: Complex64,
    gamma_l: Complex64,
) -> Result<(Complex64, Complex64)> {
    passive("Gamma_S", gamma_s)?;
    passive("Gamma_L", gamma_l)?;
    let gamma_in = input_reflection(s, gamma_l)?;
    let gamma_out = output_reflection(s, gamma_s)?;
    passive("Gamma_in", gamma_in)?;
    passive("Gamma_out", gamma_out)?;
    Ok((gamma_in, gamma_out))
}

// ---------------------------------------------------------------------------
// Mismatch factors
// ---------------------------------------------------------------------------

// source mismatch, the amplifier lecture notes, equation (13)
pub fn source_mismatch(gamma_in: Complex64, gamma_s: Complex64) -> Result<f64> {
    passive("Gamma_S", gamma_s)?;
    passive("Gamma_in", gamma_in)?;
    let value = (1.0 - gamma_in.norm_sqr()) * (1.0 - gamma_s.norm_sqr())
        / (1.0 - gamma_in * gamma_s).norm_sqr();
    result("M_S", value)
}

// load mismatch, the amplifier lecture notes, equation (14)
pub fn load_mismatch(gamma_out: Complex64, gamma_l: Complex64) -> Result<f64> {
    passive("Gamma_L", gamma_l)?;
    passive("Gamma_out", gamma_out)?;
    let value = (1.0 - gamma_out.norm_sqr()) * (1.0 - gamma_l.norm_sqr())
        / (1.0 - gamma_out * gamma_l).norm_sqr();
    result("M_L", value)
}

// mismatch from impedances, the amplifier lecture notes, equation (10)
/// Either port can be given, the source against Z_in or the load against
/// Z_out.
pub fn impedance_mismatch(z_termination: Complex64, z_port: Complex64) -> Result<f64> {
    finite("Z termination", z_termination)?;
    finite("Z port", z_port)?;
    ensure!(
        z_termination.re > 0.0,
        "termination resistance {} ohm is not positive",
        z_termination.re
    );
    ensure!(
        z_port.re > 0.0,
        "port resistance {} ohm is not positive",
        z_port.re
    );
    let value = 4.0 * z_termination.re * z_port.re / (z_termination + z_port).norm_sqr();
    result("M", value)
}

// ---------------------------------------------------------------------------
// Transducer gain
// ---------------------------------------------------------------------------

// GT from mismatch factors, the amplifier lecture notes, equation (4)
/// The product equals G_T of (15) and (16) for a matched device (S11 = S22
/// = 0) between matched terminations, but not in general, because (13) and
/// (14) also hold the device's own port mismatch. A mismatched device must
/// go through (15) or (16).
pub fn transducer_gain_from_mismatch(m_s: f64, s21: Complex64, m_l: f64) -> Result<f64> {
    finite("S21", s21)?;
    for (name, factor) in [("M_S", m_s), ("M_L", m_l)] {
        ensure!(
            (0.0..=1.0).contains(&factor),
            "{name} = {factor} lies outside 0 to 1"
        );
    }
    result("G_T", m_s * s21.norm_sqr() * m_l)
}

// GT through Gamma_in, the amplifier lecture notes, equation (15)
pub fn transducer_gain_via_input(
    s: &SMatrix,
    gamma_s: Complex64,
    gamma_l: Complex64,
) -> Result<f64> {
    let (gamma_in, _) = terminated(s, gamma_s, gamma_l)?;
    let source = (1.0 - gamma_s.norm_sqr()) / (1.0 - gamma_in * gamma_s).norm_sqr();
    let load = (1.0 - gamma_l.norm_sqr()) / (1.0 - s[1][1] * gamma_l).norm_sqr();
    result("G_T", source * s[1][0].norm_sqr() * load)
}

// GT through Gamma_out, the amplifier lecture notes, equation (16)
pub fn transducer_gain_via_output(
    s: &SMatrix,
    gamma_s: Complex64,
    gamma_l: Complex64,
) -> Result<f64> {
    let (_, gamma_out) = terminated(s, gamma_s, gamma_l)?;
    let source = (1.0 - gamma_s.norm_sqr()) / (1.0 - s[0][0] * gamma_s).norm_sqr();
    let load = (1.0 - gamma_l.norm_sqr()) / (1.0 - gamma_out * gamma_l).norm_sqr();
    result("G_T", source * s[1][0].norm_sqr() * load)
}

// ---------------------------------------------------------------------------
// Unilateral gain
// ---------------------------------------------------------------------------

// G_S, the amplifier lecture notes, equation (19)
pub fn source_gain(s: &SMatrix, gamma_s: Complex64) -> Result<f64> {
    unilateral_ports(s)?;
    passive("Gamma_S", gamma_s)?;
    result(
        "G_S",
        (1.0 - gamma_s.norm_sqr()) / (1.0 - s[0][0] * gamma_s).norm_sqr(),
    )
}

// G_o, the amplifier lecture notes, equation (20)
pub fn device_gain(s: &SMatrix) -> Result<f64> {
    finite_matrix(s)?;
    result("G_o", s[1][0].norm_sqr())
}

// G_L, the amplifier lecture notes, equation (21)
pub fn load_gain(s: &SMatrix, gamma_l: Complex64) -> Result<f64> {
    unilateral_ports(s)?;
    passive("Gamma_L", gamma_l)?;
    result(
        "G_L",
        (1.0 - gamma_l.norm_sqr()) / (1.0 - s[1][1] * gamma_l).norm_sqr(),
    )
}

// G_TU, the amplifier lecture notes, equation (17)
/// S12 is ignored. The product G_S G_o G_L of (18) gives the same value.
pub fn unilateral_gain(s: &SMatrix, gamma_s: Complex64, gamma_l: Complex64) -> Result<f64> {
    unilateral_ports(s)?;
    passive("Gamma_S", gamma_s)?;
    passive("Gamma_L", gamma_l)?;
    let source = (1.0 - gamma_s.norm_sqr()) / (1.0 - s[0][0] * gamma_s).norm_sqr();
    let load = (1.0 - gamma_l.norm_sqr()) / (1.0 - s[1][1] * gamma_l).norm_sqr();
    result("G_TU", source * s[1][0].norm_sqr() * load)
}

// G_TU max, the amplifier lecture notes, equation (24)
pub fn max_unilateral_gain(s: &SMatrix) -> Result<f64> {
    unilateral_ports(s)?;
    let value = s[1][0].norm_sqr() / ((1.0 - s[0][0].norm_sqr()) * (1.0 - s[1][1].norm_sqr()));
    result("G_TU max", value)
}

// Mason's U, the amplifier lecture notes, equation (36)
pub fn unilateral_figure_of_merit(s: &SMatrix) -> Result<f64> {
    unilateral_ports(s)?;
    let product = (s[0][0] * s[0][1] * s[1][0] * s[1][1]).norm();
    result(
        "U",
        product / ((1.0 - s[0][0].norm_sqr()) * (1.0 - s[1][1].norm_sqr())),
    )
}

// G_T / G_TU bounds, the amplifier lecture notes, equation (37)
/// Lower and upper ratio. The bounds hold at the conjugate terminations of
/// (22) and (23), and other terminations can fall outside them.
pub fn unilateral_error_bounds(u: f64) -> Result<(f64, f64)> {
    ensure!(
        u.is_finite() && (0.0..1.0).contains(&u),
        "U = {u} lies outside 0 to 1, no bound"
    );
    Ok((1.0 / (1.0 + u).powi(2), 1.0 / (1.0 - u).powi(2)))
}

// ---------------------------------------------------------------------------
// Stability
// ---------------------------------------------------------------------------

fn all_finite(s: &SMatrix) -> bool {
    s.iter().flatten().all(|value| value.is_finite())
}

// Rollett K
/// Infinite for a unilateral two-port, whose criteria reduce to (25) of
/// the amplifier lecture notes. NaN for a non-finite entry, so a damaged
/// matrix never reads as stable.
pub fn rollett_k(s: &SMatrix) -> f64 {
    if !all_finite(s) {
        return f64::NAN;
    }
    let loop_product = (s[0][1] * s[1][0]).norm();
    let numerator = 1.0 - s[0][0].norm_sqr() - s[1][1].norm_sqr() + delta(s).norm_sqr();
    if loop_product == 0.0 {
        return f64::INFINITY;
    }
    numerator / (2.0 * loop_product)
}

// Edwards-Sinsky mu, load side
/// Above 1 exactly when the two-port is unconditionally stable. For a
/// unilateral two-port it reduces to 1 / |S22|. NaN for a non-finite entry.
pub fn mu(s: &SMatrix) -> f64 {
    if !all_finite(s) {
        return f64::NAN;
    }
    let s11 = s[0][0];
    let s22 = s[1][1];
    let denominator = (s22 - delta(s) * s11.conj()).norm() + (s[0][1] * s[1][0]).norm();
    (1.0 - s11.norm_sqr()) / denominator
}

// ---------------------------------------------------------------------------
// Gain and bandwidth
// ---------------------------------------------------------------------------

// GBP, the amplifier lecture notes, equation (45)
/// Gain as a ratio (not dB) of a first-order response. The product takes
/// the unit of the bandwidth.
pub fn gain_bandwidth(gain: f64, bandwidth: f64) -> Result<f64> {
    ensure!(
        gain.is_finite() && gain > 0.0,
        "gain {gain} is not a positive ratio"
    );
    ensure!(
        bandwidth.is_finite() && bandwidth > 0.0,
        "bandwidth {bandwidth} is not positive"
    );
    Ok(gain * bandwidth)
}

// bandwidth shrinkage, the amplifier lecture notes, equation (49)
pub fn cascade_bandwidth(stage_bandwidth: f64, stages: u32) -> Result<f64> {
    ensure!(stages > 0, "a cascade needs at least one stage");
    ensure!(
        stage_bandwidth.is_finite() && stage_bandwidth > 0.0,
        "stage bandwidth {stage_bandwidth} is not positive"
    );
    Ok(stage_bandwidth * (2f64.powf(1.0 / stages as f64) - 1.0).sqrt())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn polar(magnitude: f64, degrees: f64) -> Complex64 {
        Complex64::from_polar(magnitude, degrees.to_radians())
    }

    fn c(re: f64, im: f64) -> Complex64 {
        Complex64::new(re, im)
    }

    fn r(re: f64) -> Complex64 {
        Complex64::new(re, 0.0)
    }

    fn close(value: f64, hand: f64, tolerance: f64) -> bool {
        (value - hand).abs() <= tolerance
    }

    #[test]
    fn db_of_known_magnitudes() {
        assert!((db(Complex64::new(10.0, 0.0)) - 20.0).abs() < 1e-12);
        assert!((db(Complex64::new(0.0, -0.1)) + 20.0).abs() < 1e-12);
        assert!((db(Complex64::new(3.0, 4.0)) - 20.0 * 5.0_f64.log10()).abs() < 1e-12);
    }

    // hand-worked two-port
    // S11 = 0.5, S21 = 2, S12 = 0.1j, S22 = 0.4. Then
    // delta = 0.2 - 0.2j, |delta|^2 = 0.08, |S12 S21| = 0.2,
    // K = (1 - 0.25 - 0.16 + 0.08) / 0.4 = 1.675,
    // S22 - delta conj(S11) = 0.3 + 0.1j, |.| = sqrt(0.1),
    // mu = 0.75 / (sqrt(0.1) + 0.2) = 1.452 847.
    // With the ports swapped (S11 = 0.4, S22 = 0.5, S21 = 0.1j, S12 = 2)
    // K is unchanged, S22 - delta conj(S11) = 0.42 + 0.08j and
    // mu = 0.84 / (sqrt(0.1828) + 0.2) = 1.338 536.
    #[test]
    fn k_and_mu_against_hand_calculation() {
        let s = s_matrix(
            Complex64::new(0.5, 0.0),
            Complex64::new(2.0, 0.0),
            Complex64::new(0.0, 0.1),
            Complex64::new(0.4, 0.0),
        );
        assert!((rollett_k(&s) - 1.675).abs() < 1e-12);
        let mu_hand = 0.75 / (0.1_f64.sqrt() + 0.2);
        assert!((mu(&s) - mu_hand).abs() < 1e-12);
        assert!((mu_hand - 1.452847).abs() < 1e-6);

        let swapped = s_matrix(
            Complex64::new(0.4, 0.0),
            Complex64::new(0.0, 0.1),
            Complex64::new(2.0, 0.0),
            Complex64::new(0.5, 0.0),
        );
        assert!((rollett_k(&swapped) - 1.675).abs() < 1e-12);
        let mu_swapped_hand = 0.84 / (0.1828_f64.sqrt() + 0.2);
        assert!((mu_swapped_hand - 1.338536).abs() < 1e-6);
        assert!((mu(&swapped) - mu_swapped_hand).abs() < 1e-12);
    }

    // a swapped S12 and S21 leaves K and mu alone, so S21 is checked apart
    #[test]
    fn s21_is_read_from_output_row() {
        let s = s_matrix(
            Complex64::new(0.1, 0.0),
            Complex64::new(5.0, 0.0),
            Complex64::new(0.05, 0.0),
            Complex64::new(0.2, 0.0),
        );
        assert!((db(s[1][0]) - 20.0 * 5.0_f64.log10()).abs() < 1e-12);
        assert!((db(s[0][1]) - 20.0 * 0.05_f64.log10()).abs() < 1e-12);
    }

    #[test]
    fn unilateral_limit() {
        let s = s_matrix(
            polar(0.6, -40.0),
            polar(4.0, 150.0),
            Complex64::new(0.0, 0.0),
            polar(0.8, 20.0),
        );
        assert!(rollett_k(&s).is_infinite());
        assert!((mu(&s) - 1.0 / 0.8).abs() < 1e-12);
    }

    #[test]
    fn passive_matched_line_is_stable() {
        let through = s_matrix(
            Complex64::new(0.0, 0.0),
            polar(0.9, -60.0),
            polar(0.9, -60.0),
            Complex64::new(0.0, 0.0),
        );
        assert!(mu(&through) > 1.0);
        assert!(rollett_k(&through) > 1.0);
    }

    // ---------------------------------------------------------------------
    // Transducer gain
    // ---------------------------------------------------------------------

    // matched device
    // S11 = S22 = 0, S21 = 4, S12 = 0.1, Gamma_S = Gamma_L = 0. Then
    // Gamma_in = 0 + 0.1 x 4 x 0 / 1 = 0 and Gamma_out = 0, M_S = M_L = 1,
    // and (4), (15), (16) and (17) all give |S21|^2 = 16.
    // mismatched device
    // S11 = 0.5, S21 = 2, S12 = 0.1j, S22 = 0.4. Gamma_in = S11 and
    // Gamma_out = S22, and (15), (16) and (17) give |S21|^2 = 4.
    #[test]
    fn matched_terminations_give_s21_squared() {
        let zero = r(0.0);

        let matched = s_matrix(zero, r(4.0), r(0.1), zero);
        let gamma_in = input_reflection(&matched, zero).unwrap();
        let gamma_out = output_reflection(&matched, zero).unwrap();
        assert_eq!(gamma_in, zero);
        assert_eq!(gamma_out, zero);
        let m_s = source_mismatch(gamma_in, zero).unwrap();
        let m_l = load_mismatch(gamma_out, zero).unwrap();
        assert_eq!((m_s, m_l), (1.0, 1.0));
        assert!(close(
            transducer_gain_from_mismatch(m_s, matched[1][0], m_l).unwrap(),
            16.0,
            1e-12
        ));
        assert!(close(
            transducer_gain_via_input(&matched, zero, zero).unwrap(),
            16.0,
            1e-12
        ));
        assert!(close(
            transducer_gain_via_output(&matched, zero, zero).unwrap(),
            16.0,
            1e-12
        ));
        assert!(close(
            unilateral_gain(&matched, zero, zero).unwrap(),
            16.0,
            1e-12
        ));

        let mismatched = s_matrix(r(0.5), r(2.0), c(0.0, 0.1), r(0.4));
        assert!(close(
            transducer_gain_via_input(&mismatched, zero, zero).unwrap(),
            4.0,
            1e-12
        ));
        assert!(close(
            transducer_gain_via_output(&mismatched, zero, zero).unwrap(),
            4.0,
            1e-12
        ));
        assert!(close(
            unilateral_gain(&mismatched, zero, zero).unwrap(),
            4.0,
            1e-12
        ));
    }

    // (4) with a mismatched device
    // S11 = 0.5, S21 = 2, S12 = 0.1j, S22 = 0.4 between 50 ohm terminations.
    // M_S = 1 - 0.25 = 0.75 and M_L = 1 - 0.16 = 0.84 from (13) and (14),
    // so (4) gives 0.75 x 4 x 0.84 = 2.52 where G_T is 4.
    #[test]
    fn mismatch_product_falls_short_for_mismatched_device() {
        let zero = r(0.0);
        let s = s_matrix(r(0.5), r(2.0), c(0.0, 0.1), r(0.4));
        let m_s = source_mismatch(input_reflection(&s, zero).unwrap(), zero).unwrap();
        let m_l = load_mismatch(output_reflection(&s, zero).unwrap(), zero).unwrap();
        assert!(close(m_s, 0.75, 1e-12));
        assert!(close(m_l, 0.84, 1e-12));
        assert!(close(
            transducer_gain_from_mismatch(m_s, s[1][0], m_l).unwrap(),
            2.52,
            1e-12
        ));
        assert!(close(
            transducer_gain_via_input(&s, zero, zero).unwrap(),
            4.0,
            1e-12
        ));
    }

    // hand-worked G_T
    // S11 = 0.2, S21 = 3, S12 = 0.1, S22 = 0.5, Gamma_S = 0.5, Gamma_L = -0.5.
    // Gamma_in  = 0.2 + 0.3 x (-0.5) / 1.25 = 0.08, 1 - Gamma_in Gamma_S = 0.96
    // (15)      = 0.75 / 0.9216 x 9 x 0.75 / 1.5625 = 5.0625 / 1.44 = 3.515 625
    // Gamma_out = 0.5 + 0.3 x 0.5 / 0.9 = 2/3, 1 - Gamma_out Gamma_L = 4/3
    // (16)      = 0.75 / 0.81 x 9 x 0.75 / (16/9) = 3.515 625
    // M_S       = 0.9936 x 0.75 / 0.9216 = 0.808 593 75
    // M_L       = (5/9) x 0.75 / (16/9) = 0.234 375
    // (4)       = 0.808 593 75 x 9 x 0.234 375 = 1.705 627, short of G_T
    #[test]
    fn transducer_gain_against_hand_calculation() {
        let s = s_matrix(r(0.2), r(3.0), r(0.1), r(0.5));
        let (gamma_s, gamma_l) = (r(0.5), r(-0.5));

        let gamma_in = input_reflection(&s, gamma_l).unwrap();
        let gamma_out = output_reflection(&s, gamma_s).unwrap();
        assert!((gamma_in - r(0.08)).norm() < 1e-12);
        assert!((gamma_out - r(2.0 / 3.0)).norm() < 1e-12);

        assert!(close(
            transducer_gain_via_input(&s, gamma_s, gamma_l).unwrap(),
            3.515625,
            1e-12
        ));
        assert!(close(
            transducer_gain_via_output(&s, gamma_s, gamma_l).unwrap(),
            3.515625,
            1e-12
        ));

        let m_s = source_mismatch(gamma_in, gamma_s).unwrap();
        let m_l = load_mismatch(gamma_out, gamma_l).unwrap();
        assert!(close(m_s, 0.80859375, 1e-12));
        assert!(close(m_l, 0.234375, 1e-12));
        assert!(close(
            transducer_gain_from_mismatch(m_s, s[1][0], m_l).unwrap(),
            1.705627,
            1e-6
        ));
    }

    // (15) against (16), non-unilateral
    // S11 = 0.4j, S21 = -2, S12 = 0.1, S22 = -0.5, Gamma_S = 0.5, Gamma_L = 0.5j.
    // Gamma_in = 0.4j - 0.1j / (1 + 0.25j) = -0.023 529 + 0.305 882j.
    // Both forms reduce to (1 - |G_S|^2) |S21|^2 (1 - |G_L|^2) / |D|^2 with
    // D = (1 - S11 G_S)(1 - S22 G_L) - S12 S21 G_S G_L
    //   = (1 - 0.2j)(1 + 0.25j) + 0.05j = 1.05 + 0.1j, |D|^2 = 1.1125,
    // so G_T = 0.75 x 4 x 0.75 / 1.1125 = 2.022 472.
    #[test]
    fn input_and_output_forms_agree() {
        let s = s_matrix(c(0.0, 0.4), r(-2.0), r(0.1), r(-0.5));
        let gamma_in = input_reflection(&s, c(0.0, 0.5)).unwrap();
        assert!((gamma_in - c(-0.4 / 17.0, 5.2 / 17.0)).norm() < 1e-12);

        let hand = 2.25 / 1.1125;
        assert!(close(hand, 2.022472, 1e-6));
        assert!(close(
            transducer_gain_via_input(&s, r(0.5), c(0.0, 0.5)).unwrap(),
            hand,
            1e-12
        ));
        assert!(close(
            transducer_gain_via_output(&s, r(0.5), c(0.0, 0.5)).unwrap(),
            hand,
            1e-12
        ));

        // further terminations, both forms only
        let device = s_matrix(
            polar(0.6, -120.0),
            polar(3.5, 80.0),
            polar(0.08, 40.0),
            polar(0.5, -60.0),
        );
        for (gamma_s, gamma_l) in [
            (polar(0.3, 45.0), polar(0.4, -150.0)),
            (polar(0.4, -150.0), polar(0.3, 45.0)),
            (polar(0.7, 120.0), polar(0.2, 60.0)),
        ] {
            let via_input = transducer_gain_via_input(&device, gamma_s, gamma_l).unwrap();
            let via_output = transducer_gain_via_output(&device, gamma_s, gamma_l).unwrap();
            assert!(
                (via_input - via_output).abs() < 1e-12 * via_input,
                "{via_input} against {via_output}"
            );
        }
    }

    // input side and output side unstable, in both orders
    // S11 = S22 = 0, S12 = 0.5, S21 = 8, so Gamma_in = 4 Gamma_L and
    // Gamma_out = 4 Gamma_S. Gamma_S = 0.1, Gamma_L = 0.5 gives Gamma_in = 2,
    // where (15) alone would print (0.99 / 0.64) x 64 x 0.75 = 74.25. The
    // swapped terminations give Gamma_out = 2. Gamma_L = 0.25 puts Gamma_in
    // exactly on 1 and fails, Gamma_L = 0.2499 gives 0.9996 and passes.
    #[test]
    fn negative_resistance_port_has_no_gain() {
        let s = s_matrix(r(0.0), r(8.0), r(0.5), r(0.0));
        for (gamma_s, gamma_l) in [
            (r(0.1), r(0.5)),
            (r(0.5), r(0.1)),
            (r(0.1), r(0.25)),
            (r(0.25), r(0.1)),
        ] {
            assert!(
                transducer_gain_via_input(&s, gamma_s, gamma_l).is_err(),
                "{gamma_s} {gamma_l}"
            );
            assert!(
                transducer_gain_via_output(&s, gamma_s, gamma_l).is_err(),
                "{gamma_s} {gamma_l}"
            );
        }
        for (gamma_s, gamma_l) in [(r(0.1), r(0.2499)), (r(0.2499), r(0.1))] {
            assert!(transducer_gain_via_input(&s, gamma_s, gamma_l).is_ok());
            assert!(transducer_gain_via_output(&s, gamma_s, gamma_l).is_ok());
        }
        assert!(source_mismatch(r(2.0), r(0.1)).is_err());
        assert!(load_mismatch(r(2.0), r(0.1)).is_err());
    }

    // ---------------------------------------------------------------------
    // Mismatch and impedance
    // ---------------------------------------------------------------------

    // (10) against (13) and (14)
    // Z_S = 50, Z_in = 50 + 50j: 4 x 50 x 50 / |100 + 50j|^2 = 10 000 / 12 500
    // = 0.8. Gamma_in = 50j / (100 + 50j) = 0.2 + 0.4j, |Gamma_in|^2 = 0.2,
    // and (13) with Gamma_S = 0 gives 0.8 as well.
    // Z_S = 100, Z_in = 25: 4 x 100 x 25 / 125^2 = 0.64. Gamma_S = 1/3,
    // Gamma_in = -1/3, (13) = (8/9)^2 / (10/9)^2 = 0.64.
    // Z_L = 30 - 20j against Z_out = 30 + 20j is a conjugate match, 1.
    #[test]
    fn mismatch_from_impedances_and_reflections() {
        assert!(close(
            impedance_mismatch(r(50.0), c(50.0, 50.0)).unwrap(),
            0.8,
            1e-12
        ));
        let gamma_in = reflection(c(50.0, 50.0), Z0_OHM).unwrap();
        assert!((gamma_in - c(0.2, 0.4)).norm() < 1e-12);
        assert!(close(
            source_mismatch(gamma_in, r(0.0)).unwrap(),
            0.8,
            1e-12
        ));

        assert!(close(
            impedance_mismatch(r(100.0), r(25.0)).unwrap(),
            0.64,
            1e-12
        ));
        assert!(close(
            source_mismatch(r(-1.0 / 3.0), r(1.0 / 3.0)).unwrap(),
            0.64,
            1e-12
        ));
        assert!(close(
            load_mismatch(r(1.0 / 3.0), r(-1.0 / 3.0)).unwrap(),
            0.64,
            1e-12
        ));

        assert!(close(
            impedance_mismatch(c(30.0, -20.0), c(30.0, 20.0)).unwrap(),
            1.0,
            1e-12
        ));
        let gamma_l = reflection(c(30.0, -20.0), Z0_OHM).unwrap();
        let gamma_out = reflection(c(30.0, 20.0), Z0_OHM).unwrap();
        assert!(close(
            load_mismatch(gamma_out, gamma_l).unwrap(),
            1.0,
            1e-12
        ));
    }

    // conversions
    // Gamma = 1/3 is 50 x (4/3) / (2/3) = 100 ohm, -1/3 is 25 ohm, j is
    // 50 (1 + j) / (1 - j) = 50j ohm, and 0.2 against 75 ohm is 112.5 ohm.
    // S11 = 0.2 + 0.4j: (1.2 + 0.4j) / (0.8 - 0.4j) = 1 + j, so Rin = 50 ohm.
    // S22 = -0.2: 50 x 0.8 / 1.2 = 33.333 ohm.
    #[test]
    fn reflection_and_impedance_conversions() {
        assert!((impedance(r(0.0), Z0_OHM).unwrap() - r(50.0)).norm() < 1e-12);
        assert!((impedance(r(1.0 / 3.0), Z0_OHM).unwrap() - r(100.0)).norm() < 1e-12);
        assert!((impedance(r(-1.0 / 3.0), Z0_OHM).unwrap() - r(25.0)).norm() < 1e-12);
        assert!((impedance(c(0.0, 1.0), Z0_OHM).unwrap() - c(0.0, 50.0)).norm() < 1e-12);
        assert!((impedance(r(0.2), 75.0).unwrap() - r(112.5)).norm() < 1e-12);

        for gamma in [c(0.2, 0.4), c(-0.7, 0.1), polar(0.95, 170.0)] {
            let round_trip = reflection(impedance(gamma, Z0_OHM).unwrap(), Z0_OHM).unwrap();
            assert!((round_trip - gamma).norm() < 1e-12);
        }

        let s = s_matrix(c(0.2, 0.4), r(5.0), r(0.01), r(-0.2));
        assert!(close(input_resistance(&s, Z0_OHM).unwrap(), 50.0, 1e-12));
        assert!(close(
            output_resistance(&s, Z0_OHM).unwrap(),
            100.0 / 3.0,
            1e-12
        ));
    }

    // ---------------------------------------------------------------------
    // Unilateral gain
    // ---------------------------------------------------------------------

    // G_TU and its factors
    // S11 = 0.5, S21 = 3, S22 = 0.6 (S12 = 0.05 is ignored).
    // Gamma_S = S11* = 0.5: G_S = 0.75 / 0.5625 = 4/3.
    // Gamma_L = S22* = 0.6: G_L = 0.64 / 0.4096 = 1.5625.
    // G_TU = 4/3 x 9 x 1.5625 = 18.75, which (24) gives as 9 / (0.75 x 0.64).
    // Gamma_S = -0.5 instead: G_S = 0.75 / 1.5625 = 0.48, G_TU = 6.75.
    #[test]
    fn unilateral_gain_against_hand_calculation() {
        let s = s_matrix(r(0.5), r(3.0), r(0.05), r(0.6));
        assert!(close(source_gain(&s, r(0.5)).unwrap(), 4.0 / 3.0, 1e-12));
        assert!(close(device_gain(&s).unwrap(), 9.0, 1e-12));
        assert!(close(load_gain(&s, r(0.6)).unwrap(), 1.5625, 1e-12));
        assert!(close(
            unilateral_gain(&s, r(0.5), r(0.6)).unwrap(),
            18.75,
            1e-12
        ));
        assert!(close(max_unilateral_gain(&s).unwrap(), 18.75, 1e-12));
        assert!(close(source_gain(&s, r(-0.5)).unwrap(), 0.48, 1e-12));
        assert!(close(
            unilateral_gain(&s, r(-0.5), r(0.6)).unwrap(),
            6.75,
            1e-12
        ));

        // (18) and (24) with complex values
        let device = s_matrix(
            polar(0.6, -120.0),
            polar(3.5, 80.0),
            polar(0.08, 40.0),
            polar(0.5, -60.0),
        );
        let (gamma_s, gamma_l) = (polar(0.3, 45.0), polar(0.4, -150.0));
        let product = source_gain(&device, gamma_s).unwrap()
            * device_gain(&device).unwrap()
            * load_gain(&device, gamma_l).unwrap();
        let direct = unilateral_gain(&device, gamma_s, gamma_l).unwrap();
        assert!((product - direct).abs() < 1e-12 * direct);
        let conjugate = unilateral_gain(&device, device[0][0].conj(), device[1][1].conj()).unwrap();
        assert!((max_unilateral_gain(&device).unwrap() - conjugate).abs() < 1e-12 * conjugate);
        assert!(direct < conjugate);
    }

    // Mason's U
    // S11 = S22 = 0.5, S12 = 0.04, S21 = 5:
    // U = 0.5 x 0.04 x 5 x 0.5 / (0.75 x 0.75) = 0.05 / 0.5625 = 4/45 = 0.088 889
    // bounds (45/49)^2 = 0.843 399 and (45/41)^2 = 1.204 640.
    // At Gamma_S = S11*, Gamma_L = S22* the ratio G_T / G_TU is 1 / |1 - X|^2
    // with X = S12 S21 Gamma_S Gamma_L / ((1 - S11 Gamma_S)(1 - S22 Gamma_L))
    // = 0.2 x 0.25 / 0.5625 = U, the upper bound. S12 = -0.04 gives X = -U,
    // the lower bound. G_TU = 25 / 0.5625 = 44.444 in both cases.
    #[test]
    fn unilateral_figure_of_merit_against_hand_calculation() {
        let unilateral = s_matrix(
            polar(0.6, -40.0),
            polar(4.0, 150.0),
            r(0.0),
            polar(0.8, 20.0),
        );
        assert_eq!(unilateral_figure_of_merit(&unilateral).unwrap(), 0.0);
        assert_eq!(unilateral_error_bounds(0.0).unwrap(), (1.0, 1.0));

        let s = s_matrix(r(0.5), r(5.0), r(0.04), r(0.5));
        let u = unilateral_figure_of_merit(&s).unwrap();
        assert!(close(u, 4.0 / 45.0, 1e-12));
        let (lower, upper) = unilateral_error_bounds(u).unwrap();
        assert!(close(lower, 0.843399, 1e-6));
        assert!(close(upper, 1.204640, 1e-6));

        let gamma_s = s[0][0].conj();
        let gamma_l = s[1][1].conj();
        let g_tu = unilateral_gain(&s, gamma_s, gamma_l).unwrap();
        assert!(close(g_tu, 400.0 / 9.0, 1e-9));
        let g_t = transducer_gain_via_input(&s, gamma_s, gamma_l).unwrap();
        assert!(close(g_t / g_tu, upper, 1e-12));

        let reversed = s_matrix(r(0.5), r(5.0), r(-0.04), r(0.5));
        let g_t = transducer_gain_via_input(&reversed, gamma_s, gamma_l).unwrap();
        assert!(close(g_t / g_tu, lower, 1e-12));
    }

    // U of 1 is the limit of (37), 0.999 still has a bound
    #[test]
    fn error_bounds_limits() {
        assert!(unilateral_error_bounds(0.999).is_ok());
        assert!(unilateral_error_bounds(1.0).is_err());
        assert!(unilateral_error_bounds(1.5).is_err());
        assert!(unilateral_error_bounds(-0.01).is_err());
        assert!(unilateral_error_bounds(f64::NAN).is_err());
    }

    // ---------------------------------------------------------------------
    // Stability
    // ---------------------------------------------------------------------

    // unconditionally stable
    // S11 = 0.5, S21 = 2, S12 = 0.1j, S22 = 0.4: delta = 0.2 - 0.2j,
    // |delta| = 0.282 843, K = 1.675, mu = 1.452 847 (worked above).
    // potentially unstable
    // S21 = 5 instead: S12 S21 = 0.5j, delta = 0.2 - 0.5j, |delta|^2 = 0.29,
    // K = (1 - 0.25 - 0.16 + 0.29) / (2 x 0.5) = 0.88,
    // S22 - delta conj(S11) = 0.3 + 0.25j, |.| = sqrt(0.1525) = 0.390 512,
    // mu = 0.75 / (0.390 512 + 0.5) = 0.842 212.
    // K above 1 with |delta| above 1
    // S11 = S22 = 0, S12 = 0.5, S21 = 4: delta = -2, K = (1 + 4) / 4 = 1.25,
    // mu = 1 / (0 + 2) = 0.5, so mu alone catches it.
    #[test]
    fn stable_and_potentially_unstable() {
        let stable = s_matrix(r(0.5), r(2.0), c(0.0, 0.1), r(0.4));
        assert!(close(delta(&stable).norm(), 0.08_f64.sqrt(), 1e-12));
        assert!(delta(&stable).norm() < 1.0);
        assert!(close(rollett_k(&stable), 1.675, 1e-12));
        assert!(close(mu(&stable), 1.452847, 1e-6));

        let unstable = s_matrix(r(0.5), r(5.0), c(0.0, 0.1), r(0.4));
        assert!(close(delta(&unstable).norm_sqr(), 0.29, 1e-12));
        assert!(close(rollett_k(&unstable), 0.88, 1e-12));
        assert!(close(
            mu(&unstable),
            0.75 / (0.1525_f64.sqrt() + 0.5),
            1e-12
        ));
        assert!(close(mu(&unstable), 0.842212, 1e-6));

        let large_delta = s_matrix(r(0.0), r(4.0), r(0.5), r(0.0));
        assert!(close(delta(&large_delta).norm(), 2.0, 1e-12));
        assert!(close(rollett_k(&large_delta), 1.25, 1e-12));
        assert!(close(mu(&large_delta), 0.5, 1e-12));
    }

    // a NaN S11 with S12 = 0 would otherwise give K = infinity
    #[test]
    fn damaged_matrix_never_reads_as_stable() {
        for bad in [f64::NAN, f64::INFINITY] {
            let s = s_matrix(r(bad), r(4.0), r(0.0), r(0.5));
            assert!(rollett_k(&s).is_nan());
            assert!(mu(&s).is_nan());
            let s = s_matrix(r(0.5), r(4.0), r(0.01), c(0.1, bad));
            assert!(rollett_k(&s).is_nan());
            assert!(mu(&s).is_nan());
        }
    }

    // ---------------------------------------------------------------------
    // Gain and bandwidth
    // ---------------------------------------------------------------------

    // GBP and shrinkage
    // A_o = 10 over B = 1 GHz gives 10 GHz.
    // (49): n = 1 gives B, n = 2 gives B sqrt(sqrt(2) - 1) = 0.643 594 B,
    // n = 3 gives B sqrt(2^(1/3) - 1) = 0.509 825 B. At B_t the cascade of
    // (47) is down by exactly 3 dB: (1 + (B_t / B)^2)^(n/2) = sqrt(2).
    #[test]
    fn gain_bandwidth_and_shrinkage() {
        assert!(close(gain_bandwidth(10.0, 1.0e9).unwrap(), 1.0e10, 1e-3));

        let stage = 2.0e9;
        assert!(close(cascade_bandwidth(stage, 1).unwrap(), stage, 1e-3));
        assert!(close(
            cascade_bandwidth(stage, 2).unwrap() / stage,
            0.643594,
            1e-6
        ));
        assert!(close(
            cascade_bandwidth(stage, 3).unwrap() / stage,
            0.509825,
            1e-6
        ));
        for stages in 1..=8 {
            let ratio = cascade_bandwidth(stage, stages).unwrap() / stage;
            let droop = (1.0 + ratio * ratio).powf(stages as f64 / 2.0);
            assert!(close(droop, 2f64.sqrt(), 1e-12), "{stages} stages");
        }
        assert!(cascade_bandwidth(stage, 3).unwrap() < cascade_bandwidth(stage, 2).unwrap());
    }

    // ---------------------------------------------------------------------
    // Bad inputs
    // ---------------------------------------------------------------------

    #[test]
    fn bad_stage_count_and_bandwidth_fail() {
        assert!(cascade_bandwidth(1.0e9, 0).is_err());
        assert!(cascade_bandwidth(0.0, 2).is_err());
        assert!(cascade_bandwidth(-1.0e9, 2).is_err());
        assert!(cascade_bandwidth(f64::NAN, 2).is_err());
        assert!(gain_bandwidth(0.0, 1.0e9).is_err());
        assert!(gain_bandwidth(10.0, f64::INFINITY).is_err());
        assert!(gain_bandwidth(f64::NAN, 1.0e9).is_err());
    }

    // |Gamma| of 0.999 is inside, 1 and 1.001 are not
    #[test]
    fn termination_on_or_outside_unit_circle_fails() {
        let s = s_matrix(r(0.2), r(3.0), r(0.01), r(0.3));
        let inside = polar(0.999, 30.0);
        assert!(transducer_gain_via_input(&s, inside, r(0.0)).is_ok());
        assert!(transducer_gain_via_output(&s, r(0.0), inside).is_ok());
        assert!(unilateral_gain(&s, inside, inside).is_ok());
        assert!(source_mismatch(r(0.0), inside).is_ok());

        for outside in [r(1.0), c(0.0, -1.0), polar(1.001, 30.0)] {
            assert!(transducer_gain_via_input(&s, outside, r(0.0)).is_err());
            assert!(transducer_gain_via_input(&s, r(0.0), outside).is_err());
            assert!(transducer_gain_via_output(&s, outside, r(0.0)).is_err());
            assert!(transducer_gain_via_output(&s, r(0.0), outside).is_err());
            assert!(unilateral_gain(&s, outside, r(0.0)).is_err());
            assert!(unilateral_gain(&s, r(0.0), outside).is_err());
            assert!(source_gain(&s, outside).is_err());
            assert!(load_gain(&s, outside).is_err());
            assert!(source_mismatch(r(0.0), outside).is_err());
            assert!(load_mismatch(r(0.0), outside).is_err());
        }

        assert!(impedance_mismatch(r(0.0), r(50.0)).is_err());
        assert!(impedance_mismatch(r(50.0), c(-1.0, 10.0)).is_err());
    }

    // (24) and (36) need |S11| and |S22| below 1, as (25) does
    #[test]
    fn unilateral_figures_need_stable_ports() {
        let edge = s_matrix(r(0.999), r(3.0), r(0.01), r(0.5));
        assert!(max_unilateral_gain(&edge).is_ok());
        assert!(unilateral_figure_of_merit(&edge).is_ok());
        for past in [
            s_matrix(r(1.0), r(3.0), r(0.01), r(0.5)),
            s_matrix(r(0.5), r(3.0), r(0.01), c(0.0, 1.2)),
        ] {
            assert!(max_unilateral_gain(&past).is_err());
            assert!(unilateral_figure_of_merit(&past).is_err());
            assert!(unilateral_gain(&past, r(0.0), r(0.0)).is_err());
        }
    }

    #[test]
    fn mismatch_factor_outside_unit_range_fails() {
        assert!(transducer_gain_from_mismatch(1.0, r(2.0), 1.0).is_ok());
        assert!(transducer_gain_from_mismatch(1.000001, r(2.0), 0.5).is_err());
        assert!(transducer_gain_from_mismatch(0.5, r(2.0), -0.1).is_err());
        assert!(transducer_gain_from_mismatch(f64::NAN, r(2.0), 0.5).is_err());
        assert!(transducer_gain_from_mismatch(0.5, c(f64::NAN, 0.0), 0.5).is_err());
    }

    #[test]
    fn non_finite_input_fails() {
        let zero = r(0.0);
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let s = s_matrix(r(0.2), c(3.0, bad), r(0.01), r(0.3));
            assert!(input_reflection(&s, zero).is_err());
            assert!(output_reflection(&s, zero).is_err());
            assert!(transducer_gain_via_input(&s, zero, zero).is_err());
            assert!(transducer_gain_via_output(&s, zero, zero).is_err());
            assert!(unilateral_gain(&s, zero, zero).is_err());
            assert!(device_gain(&s).is_err());
            assert!(max_unilateral_gain(&s).is_err());
            assert!(unilateral_figure_of_merit(&s).is_err());
            assert!(input_resistance(&s, Z0_OHM).is_err());

            let good = s_matrix(r(0.2), r(3.0), r(0.01), r(0.3));
            assert!(input_reflection(&good, r(bad)).is_err());
            assert!(output_reflection(&good, c(0.0, bad)).is_err());
            assert!(source_mismatch(r(bad), zero).is_err());
            assert!(impedance_mismatch(c(50.0, bad), r(50.0)).is_err());
            assert!(impedance(r(bad), Z0_OHM).is_err());
            assert!(impedance(zero, bad).is_err());
            assert!(reflection(c(bad, 0.0), Z0_OHM).is_err());
        }
    }

    // singular points of the conversions and of Gamma_in
    #[test]
    fn singular_conversions_fail() {
        assert!(impedance(r(1.0), Z0_OHM).is_err());
        assert!(impedance(r(0.5), 0.0).is_err());
        assert!(impedance(r(0.5), -50.0).is_err());
        assert!(reflection(r(-50.0), Z0_OHM).is_err());
        assert!(reflection(r(50.0), 0.0).is_err());

        // an active load with S22 Gamma_L = 1 leaves Gamma_in unbounded
        let s = s_matrix(r(0.2), r(3.0), r(0.01), r(0.5));
        assert!(input_reflection(&s, r(2.0)).is_err());
        assert!(input_reflection(&s, r(1.5)).is_ok());
        let s = s_matrix(r(0.5), r(3.0), r(0.01), r(0.2));
        assert!(output_reflection(&s, r(2.0)).is_err());
    }
}
