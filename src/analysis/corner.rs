// ---------------------------------------------------------------------------
// corner.rs : specification corners and passive values
// ---------------------------------------------------------------------------

use anyhow::Result;

use crate::design::Device;

/// One corner of the specification: process sections and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub hbt: String,
    pub res: String,
    pub cap: String,
    pub temp_c: f64,
    pub vdd: f64,
}

/// Value of a resistor or capacitor of the description at one corner and
/// temperature, from the kit's model files. Repeated segments and plates
/// are combined in parallel.
pub trait Passives {
    fn resistance(&self, device: &Device) -> Result<f64>;
    fn capacitance(&self, device: &Device) -> Result<f64>;
}
