// ---------------------------------------------------------------------------
// predict.rs : predictions of each design at one corner
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

use crate::analysis::corner::Corner;
use crate::analysis::darlington::Analysis;
use crate::analysis::feedback_stage;
use crate::analysis::hbt::HbtTable;
use crate::analysis::passives::PassiveTable;
use crate::analysis::prediction::Prediction;
use crate::design::Design;

pub use crate::analysis::characterize::TABLE as HBT_TABLE;
pub const PASSIVE_TABLE: &str = "passives.csv";

/// The committed characterisation tables.
pub struct Tables {
    pub hbt: HbtTable,
    pub passives: PassiveTable,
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

    pub fn darlington(&self, design: &Design, corner: &Corner) -> Result<Analysis> {
        let model = self.hbt.corner(&format!("hbt_{}", corner.hbt), corner.temp_c)?;
        let passives = self.passives.at(&Tables::sections(corner));
        Analysis::new(design, &passives, model, corner.vdd, corner.temp_c)
    }

    pub fn predict(&self, design: &Design, corner: &Corner) -> Result<Prediction> {
        match design.topology.as_str() {
            "darlington" => Ok(self.darlington(design, corner)?.prediction()),
            "feedback_stage" => {
                let model = self.hbt.corner(&format!("hbt_{}", corner.hbt), corner.temp_c)?;
                let passives = self.passives.at(&Tables::sections(corner));
                feedback_stage::predict(design, &passives, model, corner.vdd)
            }
            other => bail!("{}: no analysis for topology {other}", design.name),
        }
    }
}
