// ---------------------------------------------------------------------------
// prediction.rs : predicted figures of one design at one corner
// ---------------------------------------------------------------------------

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
    /// First frequency above 1 GHz where S21 falls 3 dB below its 1 GHz value, Hz
    pub bw_hz: f64,
    /// Phase margin of the loop transmission, degrees
    pub phase_margin_deg: f64,
}
