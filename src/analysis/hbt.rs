// ---------------------------------------------------------------------------
// hbt.rs : npn13G2 small-signal operating point
// ---------------------------------------------------------------------------

use anyhow::Result;

/// Small-signal parameters of one npn13G2 device at one operating point,
/// corner and temperature, in SI units. gm and rpi are intrinsic; rb and re
/// are the ohmic base and emitter resistances in series with them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HbtPoint {
    pub nx: u32,
    pub ic: f64,
    pub vce: f64,
    pub vbe: f64,
    pub ib: f64,
    pub gm: f64,
    pub rpi: f64,
    pub beta: f64,
    pub cpi: f64,
    pub cmu: f64,
    pub rb: f64,
    pub re: f64,
    pub ft: f64,
    /// Collector shot noise, 2 q Ic, in A^2/Hz.
    pub in_c: f64,
    /// Base shot noise, 2 q Ib, in A^2/Hz.
    pub in_b: f64,
    /// Thermal noise of rb, 4 k T rb, in V^2/Hz.
    pub vn_rb: f64,
}

impl HbtPoint {
    /// Dynamic emitter resistance, re1 and re2 of the gain-block article.
    pub fn r_e_dynamic(&self) -> f64 {
        1.0 / self.gm
    }
}

/// Characterised range of one Nx: collector current per device, in A, and Vce.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HbtLimits {
    pub ic_min: f64,
    pub ic_max: f64,
    pub vce_min: f64,
    pub vce_max: f64,
}

/// Operating points of one corner and temperature. A point outside the
/// characterised Nx, current or Vce range is an error, never an extrapolation.
pub trait HbtModel {
    fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint>;
    fn limits(&self, nx: u32) -> Result<HbtLimits>;
}
