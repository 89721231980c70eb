// ---------------------------------------------------------------------------
// predict.rs : predictions of each design at one corner
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::analysis::corner::Corner;
use crate::analysis::darlington::{Analysis, BlockWiring};
use crate::analysis::feedback_stage;
use crate::analysis::hbt::HbtTable;
use crate::analysis::loopgain::{LoopFigures, Termination};
use crate::analysis::passives::PassiveTable;
use crate::analysis::prediction::Prediction;
use crate::analysis::wiring::Wiring;
use crate::design::{Design, Kind};

pub use crate::analysis::characterize::TABLE as HBT_TABLE;
pub const PASSIVE_TABLE: &str = "passives.csv";

/// The committed characterisation tables.
pub struct Tables {
    pub hbt: HbtTable,
    pub passives: PassiveTable,
}

/// Rest state of one transistor, per device where the description
/// repeats it.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceState {
    /// Name in the description (Q1, Q2)
    pub device: String,
    pub ic: f64,
    pub vce: f64,
}

/// What the analysis states for the Darlington at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerPrediction {
    pub figures: Prediction,
    /// Noise figure at 2 GHz, dB
    pub nf_db: f64,
    pub v_out: f64,
    pub devices: Vec<DeviceState>,
    /// Figures of the return ratio -T of (9) in each termination of the
    /// loop-gain bench, in the order of Termination::ALL
    pub loops: Vec<LoopFigures>,
}

impl Tables {
    pub fn read(dir: &Path) -> Result<Tables> {
        Ok(Tables {
            hbt: HbtTable::read(&dir.join(HBT_TABLE))?,
            passives: PassiveTable::read(&dir.join(PASSIVE_TABLE))?,
        })
    }

    /// The kit's section names (hbt_typ, res_typ, cap_typ) for a corner of
    /// the specification, which names them typ, wcs and bcs.
    fn sections(corner: &Corner) -> Corner {
        Corner { res: format!("res_{}", corner.res), cap: format!("cap_{}", corner.cap), ..corner.clone() }
    }

    pub fn darlington(&self, design: &Design, corner: &Corner, wiring: &BlockWiring) -> Result<Analysis> {
        let model = self.hbt.corner(&format!("hbt_{}", corner.hbt), corner.temp_c)?;
        let passives = self.passives.at(&Tables::sections(corner));
        Analysis::new(design, &passives, model, corner.vdd, corner.temp_c, wiring)
    }

    /// The Darlington at one corner, with the drawn block's wiring when
    /// given. Inductance enters only when `inductance` is set.
    pub fn darlington_at(&self, design: &Design, corner: &Corner, wiring: Option<&Wiring>, inductance: bool) -> Result<CornerPrediction> {
        let wiring = match wiring {
            Some(wiring) => BlockWiring::from_wiring(wiring, inductance)?,
            None => BlockWiring::default(),
        };
        let analysis = self.darlington(design, corner, &wiring).with_context(|| format!("corner {}", corner.name))?;
        let op = &analysis.op;
        let mut devices = vec![DeviceState { device: "Q1".into(), ic: op.ic1, vce: op.vce1() }];
        if let Some(Kind::Npn13g2 { .. }) = design.device("Q2").map(|d| &d.kind) {
            devices.push(DeviceState { device: "Q2".into(), ic: op.ic2, vce: op.vce2() });
        }
        let loops = Termination::ALL
            .iter()
            .map(|&termination| LoopFigures::of(|f| analysis.return_ratio(termination, f)))
            .collect::<Result<Vec<_>>>()?;
        Ok(CornerPrediction { figures: analysis.prediction(), nf_db: analysis.noise_figure_db()?, v_out: op.v_out, devices, loops })
    }

    pub fn predict(&self, design: &Design, corner: &Corner) -> Result<Prediction> {
        match design.topology.as_str() {
            "darlington" => Ok(self.darlington(design, corner, &BlockWiring::default())?.prediction()),
            "feedback_stage" => {
                let model = self.hbt.corner(&format!("hbt_{}", corner.hbt), corner.temp_c)?;
                let passives = self.passives.at(&Tables::sections(corner));
                feedback_stage::predict(design, &passives, model, corner.vdd)
            }
            other => bail!("{}: no analysis for topology {other}", design.name),
        }
    }
}
