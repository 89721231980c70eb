// ---------------------------------------------------------------------------
// stack.rs : the kit's layer stack, read from its ITF file
// ---------------------------------------------------------------------------
// The ITF lists layers from the top down. A dielectric's thickness counts
// from its own bottom, and a conductor sits at the bottom of the dielectric
// listed above it, so conductors add no height of their own.

use std::fs;
use std::path::{Path, PathBuf};

use thiserror::Error;

/// Where the stack lies under PDK_ROOT.
pub const ITF: &str = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf";

pub const MICRON: f64 = 1e-6;

#[derive(Debug, Error)]
pub enum StackError {
    #[error("{path}: cannot be read ({reason})")]
    Unreadable { path: PathBuf, reason: std::io::Error },

    #[error("{path}: line {line}: {message}")]
    Garbled { path: PathBuf, line: usize, message: String },

    #[error("{path}: {message}")]
    Incomplete { path: PathBuf, message: String },

    #[error("layer {layer} is not in the kit's layer stack {path}")]
    UnknownLayer { layer: String, path: PathBuf },
}

pub type Result<T> = std::result::Result<T, StackError>;

#[derive(Debug, Clone, PartialEq)]
pub struct Dielectric {
    pub name: String,
    /// Bottom and thickness in metres.
    pub bottom: f64,
    pub thickness: f64,
    pub permittivity: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Conductor {
    pub name: String,
    pub bottom: f64,
    pub thickness: f64,
    /// Sheet resistance in ohms a square.
    pub sheet: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Via {
    pub name: String,
    pub from: String,
    pub to: String,
    /// Resistance of one cut in ohms, and the area of that cut in square
    /// metres, which scales a bar contact.
    pub per_cut: f64,
    pub cut_area: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    pub path: PathBuf,
    pub dielectrics: Vec<Dielectric>,
    pub conductors: Vec<Conductor>,
    pub vias: Vec<Via>,
}

enum Entry {
    Dielectric(String, f64, f64),
    Conductor(String, f64, f64),
}

impl Stack {
    pub fn for_kit(pdk_root: &Path) -> Result<Stack> {
        Stack::read(&pdk_root.join(ITF))
    }

    pub fn read(path: &Path) -> Result<Stack> {
        let text = fs::read_to_string(path).map_err(|reason| StackError::Unreadable { path: path.to_path_buf(), reason })?;
        Stack::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Stack> {
        let garbled = |line: usize, message: String| StackError::Garbled { path: path.to_path_buf(), line, message };
        let mut entries = Vec::new();
        let mut vias = Vec::new();

        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = raw.split('$').next().unwrap_or("").trim();
            if line.is_empty() || line.starts_with("TECHNOLOGY") {
                continue;
            }
            let (head, body) = line.split_once('{').ok_or_else(|| garbled(number, format!("'{line}' has no {{ ... }} block")))?;
            let body = body.strip_suffix('}').ok_or_else(|| garbled(number, "block is not closed on its line".into()))?;
            let mut words = head.split_whitespace();
            let (Some(keyword), Some(name), None) = (words.next(), words.next(), words.next()) else {
                return Err(garbled(number, format!("'{}' is not KEYWORD NAME", head.trim())));
            };

            let mut fields = Vec::new();
            for pair in body.split_whitespace() {
                let (key, value) = pair.split_once('=').ok_or_else(|| garbled(number, format!("'{pair}' is not KEY=VALUE")))?;
                fields.push((key.to_string(), value.to_string()));
            }
            let text_of = |key: &str| -> Result<&str> {
                fields.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str()).ok_or_else(|| garbled(number, format!("{name} has no {key}")))
            };
            let number_of = |key: &str| -> Result<f64> {
                let value = text_of(key)?;
                let parsed: f64 = value.parse().map_err(|_| garbled(number, format!("{name} {key}={value} is not a number")))?;
                if !parsed.is_finite() || parsed <= 0.0 {
                    return Err(garbled(number, format!("{name} {key}={value} is not a positive number")));
                }
                Ok(parsed)
            };

            match keyword {
                "DIELECTRIC" => entries.push(Entry::Dielectric(name.into(), number_of("THICKNESS")? * MICRON, number_of("ER")?)),
                "CONDUCTOR" => entries.push(Entry::Conductor(name.into(), number_of("THICKNESS")? * MICRON, number_of("RPSQ")?)),
                "VIA" => vias.push(Via {
                    name: name.into(),
                    from: text_of("FROM")?.into(),
                    to: text_of("TO")?.into(),
                    per_cut: number_of("RPV")?,
                    cut_area: number_of("AREA")? * MICRON * MICRON,
                }),
                other => return Err(garbled(number, format!("unknown keyword {other}"))),
            }
        }

        // heights from the bottom up
        let mut dielectrics = Vec::new();
        let mut conductors = Vec::new();
        let mut height = 0.0;
        for entry in entries.into_iter().rev() {
            match entry {
                Entry::Dielectric(name, thickness, permittivity) => {
                    dielectrics.push(Dielectric { name, bottom: height, thickness, permittivity });
                    height += thickness;
                }
                Entry::Conductor(name, thickness, sheet) => conductors.push(Conductor { name, bottom: height, thickness, sheet }),
            }
        }
        if dielectrics.is_empty() || conductors.is_empty() {
            return Err(StackError::Incomplete { path: path.to_path_buf(), message: "no dielectric or no conductor".into() });
        }
        Ok(Stack { path: path.to_path_buf(), dielectrics, conductors, vias })
    }

    fn unknown(&self, layer: &str) -> StackError {
        StackError::UnknownLayer { layer: layer.to_string(), path: self.path.clone() }
    }

    pub fn conductor(&self, layer: &str) -> Result<&Conductor> {
        self.conductors.iter().find(|c| c.name == layer).ok_or_else(|| self.unknown(layer))
    }

    pub fn via(&self, layer: &str) -> Result<&Via> {
        self.vias.iter().find(|v| v.name == layer).ok_or_else(|| self.unknown(layer))
    }

    /// Sum of thickness over permittivity between two heights, so that a
    /// plate of area A across them holds eps0 A / gap.
    pub fn gap(&self, low: f64, high: f64) -> f64 {
        self.dielectrics
            .iter()
            .map(|d| {
                let overlap = (high.min(d.bottom + d.thickness) - low.max(d.bottom)).max(0.0);
                overlap / d.permittivity
            })
            .sum()
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "\
$ two metals
TECHNOLOGY = test
DIELECTRIC top   {THICKNESS=2.0 ER=4.0}
CONDUCTOR  M2    {THICKNESS=0.5 RPSQ=0.05}
DIELECTRIC mid   {THICKNESS=1.0 ER=4.0}
CONDUCTOR  M1    {THICKNESS=0.4 RPSQ=0.1}
DIELECTRIC low   {THICKNESS=1.0 ER=2.0}
VIA V1 { FROM=M1 TO=M2 AREA=0.04 RPV=5 }
";

    fn parse(text: &str) -> Result<Stack> {
        Stack::parse(Path::new("case.itf"), text)
    }

    #[test]
    fn heights_count_dielectrics_only() {
        let stack = parse(SMALL).unwrap();
        let m1 = stack.conductor("M1").unwrap();
        let m2 = stack.conductor("M2").unwrap();
        assert!((m1.bottom - 1.0e-6).abs() < 1e-15);
        assert!((m2.bottom - 2.0e-6).abs() < 1e-15);
        assert_eq!(m2.sheet, 0.05);
        assert_eq!(stack.via("V1").unwrap().per_cut, 5.0);
        // 1 um at er 2 below M1, then 0.6 um at er 4 from M1's top to M2
        assert!((stack.gap(0.0, m1.bottom) - 0.5e-6).abs() < 1e-15);
        assert!((stack.gap(m1.bottom + m1.thickness, m2.bottom) - 0.15e-6).abs() < 1e-15);
    }

    #[test]
    fn unknown_layer_is_named() {
        let stack = parse(SMALL).unwrap();
        assert!(stack.conductor("Metal9").unwrap_err().to_string().contains("Metal9"));
        assert!(stack.via("Via9").unwrap_err().to_string().contains("Via9"));
    }

    #[test]
    fn garbled_stacks_fail_with_the_file() {
        for text in [
            "",
            "DIELECTRIC a {THICKNESS=1 ER=4}\n",
            "DIELECTRIC a THICKNESS=1 ER=4\n",
            "DIELECTRIC a {THICKNESS=1 ER=4\n",
            "DIELECTRIC a {THICKNESS=x ER=4}\nCONDUCTOR M1 {THICKNESS=1 RPSQ=1}\n",
            "DIELECTRIC a {THICKNESS=1}\nCONDUCTOR M1 {THICKNESS=1 RPSQ=1}\n",
            "DIELECTRIC a {THICKNESS=1 ER=-4}\nCONDUCTOR M1 {THICKNESS=1 RPSQ=1}\n",
            "LAYER a {THICKNESS=1 ER=4}\n",
            "DIELECTRIC a b {THICKNESS=1 ER=4}\n",
        ] {
            let error = parse(text).expect_err(text).to_string();
            assert!(error.starts_with("case.itf"), "{error}");
        }
    }

    #[test]
    fn missing_stack_fails() {
        let error = Stack::read(Path::new("/nonexistent/letloop/stack.itf")).unwrap_err();
        assert!(error.to_string().contains("/nonexistent/letloop/stack.itf"));
    }
}
