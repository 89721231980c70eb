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

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

/// Corners of a specification file, in its order.
pub fn load(path: &std::path::Path) -> Result<Vec<Corner>> {
    use anyhow::{bail, Context};

    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
    let table: toml::Table = text.parse().with_context(|| format!("{}: not valid TOML", path.display()))?;
    let entries = match table.get("corner") {
        Some(toml::Value::Array(entries)) if !entries.is_empty() => entries,
        _ => bail!("{}: no [[corner]] entries", path.display()),
    };

    let mut corners = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let text = |key: &str| -> Result<String> {
            entry
                .get(key)
                .and_then(toml::Value::as_str)
                .map(str::to_owned)
                .with_context(|| format!("{}: corner {} has no {key} (a string)", path.display(), index + 1))
        };
        let number = |key: &str| -> Result<f64> {
            entry
                .get(key)
                .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
                .with_context(|| format!("{}: corner {} has no {key} (a number)", path.display(), index + 1))
        };
        corners.push(Corner {
            name: text("name")?,
            hbt: text("hbt")?,
            res: text("res")?,
            cap: text("cap")?,
            temp_c: number("temp")?,
            vdd: number("vdd")?,
        });
    }
    Ok(corners)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write(text: &str) -> (std::path::PathBuf, std::path::PathBuf) {
        let dir = std::env::temp_dir().join(format!("letloop-corner-{}-{}", std::process::id(), text.len()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("limits.toml");
        std::fs::write(&path, text).unwrap();
        (dir, path)
    }

    #[test]
    fn reads_corners_in_order() {
        let (dir, path) = write(
            "[[corner]]\nname = \"a\"\nhbt = \"typ\"\nres = \"wcs\"\ncap = \"wcs\"\ntemp = 27\nvdd = 3.3\n\
             [[corner]]\nname = \"b\"\nhbt = \"bcs\"\nres = \"bcs\"\ncap = \"bcs\"\ntemp = -40.5\nvdd = 3\n",
        );
        let corners = load(&path).unwrap();
        std::fs::remove_dir_all(dir).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!((corners[0].name.as_str(), corners[0].res.as_str(), corners[0].temp_c), ("a", "wcs", 27.0));
        assert_eq!((corners[1].hbt.as_str(), corners[1].temp_c, corners[1].vdd), ("bcs", -40.5, 3.0));
    }

    #[test]
    fn missing_field_or_file_fails() {
        let (dir, path) = write("[[corner]]\nname = \"a\"\nhbt = \"typ\"\nres = \"wcs\"\ncap = \"wcs\"\nvdd = 3.3\n");
        let error = format!("{:#}", load(&path).unwrap_err());
        assert!(error.contains("temp"), "{error}");
        std::fs::remove_dir_all(dir).unwrap();
        assert!(load(std::path::Path::new("no/such/limits.toml")).is_err());
        let (dir, path) = write("kind = \"analog\"\n");
        assert!(format!("{:#}", load(&path).unwrap_err()).contains("[[corner]]"));
        std::fs::remove_dir_all(dir).unwrap();
    }
}
