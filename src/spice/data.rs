// ---------------------------------------------------------------------------
// data.rs : reader for ngspice wrdata tables
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use num_complex::Complex64;
use thiserror::Error;

#[derive(Debug, Error)]
pub enum DataError {
    #[error("{path}: cannot be read ({reason})")]
    Unreadable {
        path: PathBuf,
        reason: std::io::Error,
    },

    #[error("{path}: file is empty")]
    Empty { path: PathBuf },

    #[error("{path}: header holds no column names")]
    NoHeader { path: PathBuf },

    #[error("{path}: no data rows under the header")]
    NoRows { path: PathBuf },

    #[error("{path}: line {line} has {found} columns, the header names {expected}")]
    Columns {
        path: PathBuf,
        line: usize,
        found: usize,
        expected: usize,
    },

    #[error("{path}: line {line}, column {column}: '{text}' is not a number")]
    Garbled {
        path: PathBuf,
        line: usize,
        column: String,
        text: String,
    },

    #[error("{path}: line {line}, column {column}: value {value} is not finite")]
    NotFinite {
        path: PathBuf,
        line: usize,
        column: String,
        value: f64,
    },

    #[error("{path}: no column {name} (columns: {known})")]
    MissingColumn {
        path: PathBuf,
        name: String,
        known: String,
    },

    #[error("{path}: {message}")]
    Invalid { path: PathBuf, message: String },
}

/// A table written by `wrdata` with `wr_vecnames` set. A complex vector
/// takes two columns under the same name, real part first.
#[derive(Debug, Clone)]
pub struct Table {
    pub path: PathBuf,
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, DataError> {
        let text = fs::read_to_string(path).map_err(|reason| DataError::Unreadable {
            path: path.to_path_buf(),
            reason,
        })?;
        Table::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Table, DataError> {
        let path = path.to_path_buf();
        if text.trim().is_empty() {
            return Err(DataError::Empty { path });
        }

        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, line)| !line.trim().is_empty());
        let (_, header) = lines
            .next()
            .ok_or_else(|| DataError::Empty { path: path.clone() })?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.iter().any(|name| name.parse::<f64>().is_ok()) {
            return Err(DataError::NoHeader { path });
        }

        // rows
        let mut rows = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(DataError::Columns {
                    path,
                    line: number,
                    found: fields.len(),
                    expected: names.len(),
                });
            }

            let mut row = Vec::with_capacity(fields.len());
            for (field, name) in fields.iter().zip(&names) {
                let value: f64 = field.parse().map_err(|_| DataError::Garbled {
                    path: path.clone(),
                    line: number,
                    column: name.clone(),
                    text: field.to_string(),
                })?;
                if !value.is_finite() {
                    return Err(DataError::NotFinite {
                        path,
                        line: number,
                        column: name.clone(),
                        value,
                    });
                }
                row.push(value);
            }
            rows.push(row);
        }

        if rows.is_empty() {
            return Err(DataError::NoRows { path });
        }

        // A cut final line can still split into the right number of fields,
        // so a file must end with a newline to count as whole.
        if !text.ends_with('\n') {
            return Err(DataError::Invalid {
                path,
                message: "last line is not terminated, the file looks truncated".to_string(),
            });
        }

        Ok(Table { path, names, rows })
    }

    fn missing(&self, name: &str) -> DataError {
        DataError::MissingColumn {
            path: self.path.clone(),
            name: name.to_string(),
            known: self.names.join(" "),
        }
    }

    fn position(&self, name: &str) -> Result<usize, DataError> {
        self.names
            .iter()
            .position(|known| known.eq_ignore_ascii_case(name))
            .ok_or_else(|| self.missing(name))
    }

    fn occurrences(&self, name: &str) -> usize {
        self.names.iter().filter(|known| known.eq_ignore_ascii_case(name)).count()
    }

    pub fn real(&self, name: &str) -> Result<Vec<f64>, DataError> {
        let column = self.position(name)?;
        let count = self.occurrences(name);
        if count != 1 {
            return Err(DataError::Invalid {
                path: self.path.clone(),
                message: format!("column {name} appears {count} times, one was expected"),
            });
        }
        Ok(self.rows.iter().map(|row| row[column]).collect())
    }

    /// The one value of a column of an operating point.
    pub fn single(&self, name: &str) -> Result<f64, DataError> {
        let values = self.real(name)?;
        match values.as_slice() {
            [value] => Ok(*value),
            _ => Err(DataError::Invalid {
                path: self.path.clone(),
                message: format!("{} rows, an operating point has one", values.len()),
            }),
        }
    }

    pub fn complex(&self, name: &str) -> Result<Vec<Complex64>, DataError> {
        let column = self.position(name)?;
        let count = self.occurrences(name);
        if count != 2 || !self.names[column + 1].eq_ignore_ascii_case(name) {
            return Err(DataError::Invalid {
                path: self.path.clone(),
                message: format!("column {name} is not a real and imaginary pair"),
            });
        }
        Ok(self
            .rows
            .iter()
            .map(|row| Complex64::new(row[column], row[column + 1]))
            .collect())
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Result<Table, DataError> {
        Table::parse(Path::new("case.dat"), text)
    }

    #[test]
    fn reads_real_and_complex_columns() {
        let table = parse(
            " frequency  S_2_1  S_2_1  v(out)\n 1.0e9  3.0  -4.0  0.85\n 2.0e9  1.0  1.0  0.86\n",
        )
        .unwrap();
        assert_eq!(table.real("frequency").unwrap(), vec![1.0e9, 2.0e9]);
        assert_eq!(
            table.complex("S_2_1").unwrap()[0],
            Complex64::new(3.0, -4.0)
        );
        assert_eq!(table.real("v(out)").unwrap()[1], 0.86);
    }

    #[test]
    fn every_fault_names_the_file() {
        let cases = [
            "",
            "   \n\n",
            " 1.0 2.0\n",
            " a b\n",
            " a b\n 1.0\n",
            " a b\n 1.0 2.0\n 3.0 4.\n5.0",
            " a b\n 1.0 2.0x\n",
            " a b\n 1.0 nan\n",
            " a b\n 1.0 -inf\n",
            " a b\n 1.0 2.0\n 3.0 4",
        ];
        for text in cases {
            let error = parse(text).expect_err(text).to_string();
            assert!(error.starts_with("case.dat:"), "{error}");
        }
    }

    #[test]
    fn missing_file_fails() {
        let error = Table::read(Path::new("/nonexistent/letloop/sparam.dat")).unwrap_err();
        assert!(error
            .to_string()
            .contains("/nonexistent/letloop/sparam.dat"));
    }

    #[test]
    fn single_needs_exactly_one_row() {
        assert_eq!(parse(" a b\n 1 2\n").unwrap().single("b").unwrap(), 2.0);
        assert!(parse(" a b\n 1 2\n 3 4\n").unwrap().single("b").is_err());
        assert!(parse(" a b\n 1 2\n").unwrap().single("c").is_err());
    }

    #[test]
    fn missing_and_unpaired_columns_fail() {
        let table = parse(" a b b c\n 1 2 3 4\n").unwrap();
        assert!(table.real("d").is_err());
        assert!(table.real("b").is_err());
        assert!(table.complex("a").is_err());
        assert!(table.complex("b").is_ok());
    }
}
