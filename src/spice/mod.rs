// ---------------------------------------------------------------------------
// mod.rs : ngspice batch runs and their data files
// ---------------------------------------------------------------------------

pub mod data;

use std::fs::{self, File};
use std::path::Path;
use std::process::{Command, Stdio};

use anyhow::{bail, Context};

// ---------------------------------------------------------------------------
// Numbers
// ---------------------------------------------------------------------------

/// Scale of a SPICE suffix, read from its first letters as ngspice reads
/// it ("meg", "mil", then t g k m u n p f a); none for an unknown one.
pub fn scale(suffix: &str) -> Option<f64> {
    let suffix = suffix.to_ascii_lowercase();
    if suffix.starts_with("meg") {
        return Some(1e6);
    }
    if suffix.starts_with("mil") {
        return Some(25.4e-6);
    }
    Some(match suffix.bytes().next() {
        None => 1.0,
        Some(b't') => 1e12,
        Some(b'g') => 1e9,
        Some(b'k') => 1e3,
        Some(b'm') => 1e-3,
        Some(b'u') => 1e-6,
        Some(b'n') => 1e-9,
        Some(b'p') => 1e-12,
        Some(b'f') => 1e-15,
        Some(b'a') => 1e-18,
        Some(_) => return None,
    })
}

/// A whole SPICE number such as 13.05u or 2e-06; none for anything else.
pub fn number(text: &str) -> Option<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic() && c != 'e' && c != 'E').unwrap_or(text.len());
    let (mantissa, suffix) = text.split_at(split);
    if !suffix.bytes().all(|b| b.is_ascii_alphabetic()) {
        return None;
    }
    let value: f64 = mantissa.parse().ok()?;
    Some(value * scale(suffix)?).filter(|v| v.is_finite())
}

/// Nodes, subcircuit and parameters of the fields of an X instance line,
/// split at the first field holding '='; none where no node lies before
/// the subcircuit.
pub fn instance_fields<'a, 'b>(fields: &'b [&'a str]) -> Option<(&'b [&'a str], &'a str, &'b [&'a str])> {
    let split = fields.iter().position(|f| f.contains('=')).unwrap_or(fields.len());
    if split < 3 {
        return None;
    }
    Some((&fields[1..split - 1], fields[split - 1], &fields[split..]))
}

// ---------------------------------------------------------------------------
// Runner
// ---------------------------------------------------------------------------

/// Runs `ngspice -b DECK` in `dir` with one thread (OMP_NUM_THREADS=1), stdin closed, stdout and stderr both written to dir/LOG. Returns the log text.
pub fn run(dir: &Path, deck: &str, log: &str) -> anyhow::Result<String> {
    let (text, fault) = run_allowing_faults(dir, deck, log)?;
    if let Some(fault) = fault {
        let log_path = dir.join(log);
        let log_path = std::path::absolute(&log_path).unwrap_or(log_path);
        bail!("{}: ngspice -b {deck} {fault}", log_path.display());
    }
    Ok(text)
}

/// As run, but a fault in the log is handed back with the log text, for a
/// deck that records its own failed analyses. A failed exit still fails.
pub fn run_allowing_faults(dir: &Path, deck: &str, log: &str) -> anyhow::Result<(String, Option<String>)> {
    let log_path = dir.join(log);
    let log_path = std::path::absolute(&log_path).unwrap_or(log_path);
    let file = File::create(&log_path).with_context(|| format!("{}: cannot be created", log_path.display()))?;
    let stdout = file
        .try_clone()
        .with_context(|| format!("{}: cannot be shared by stdout and stderr", log_path.display()))?;

    let status = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(file)
        .status()
        .with_context(|| {
            format!("{}: ngspice could not be started (it is looked for on PATH)", log_path.display())
        })?;

    // ngspice echoes deck text into the log, which need not be UTF-8
    let bytes = fs::read(&log_path).with_context(|| format!("{}: cannot be read", log_path.display()))?;
    let text = String::from_utf8_lossy(&bytes).into_owned();

    let fault = fault(&text);
    if !status.success() {
        let reason = fault.map(|fault| format!(", {fault}")).unwrap_or_default();
        bail!("{}: ngspice -b {deck} ended with {status}{reason}", log_path.display());
    }
    Ok((text, fault))
}

/// The first sign in a log that the run went wrong. A line counts only
/// when it opens with "error", as the word also turns up mid-line in node
/// names, echoed comments and notes that are no fault.
fn fault(log: &str) -> Option<String> {
    let opens_with_error = |line: &&str| {
        line.trim_start()
            .get(..5)
            .is_some_and(|head| head.eq_ignore_ascii_case("error"))
    };
    if let Some(line) = log.lines().find(opens_with_error) {
        return Some(format!("reported '{}'", line.trim()));
    }
    if log.contains("simulation(s) aborted") {
        return Some("aborted an analysis".to_string());
    }
    None
}

// ---------------------------------------------------------------------------
// Scratch folders for tests
// ---------------------------------------------------------------------------

/// A new folder in the temporary folder, removed when dropped.
#[cfg(test)]
pub(crate) struct Scratch(pub std::path::PathBuf);

#[cfg(test)]
impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

/// A new, empty folder in the temporary folder, unique to the call.
#[cfg(test)]
pub(crate) fn scratch(name: &str) -> Scratch {
    use std::sync::atomic::{AtomicUsize, Ordering};

    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let dir = std::env::temp_dir().join(format!(
        "letloop-{name}-{}-{}",
        std::process::id(),
        COUNT.fetch_add(1, Ordering::SeqCst)
    ));
    fs::create_dir_all(&dir).unwrap();
    Scratch(dir)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::data::Table;

    #[test]
    fn instance_fields_split_at_the_first_parameter() {
        let fields = ["xq1", "c1", "b1", "e1", "npn13G2", "Nx=10", "m=1"];
        let (nodes, model, parameters) = instance_fields(&fields).unwrap();
        assert_eq!((nodes, model, parameters), (&fields[1..4], "npn13G2", &fields[5..]));
        assert_eq!(instance_fields(&["xr1", "a", "rsil"]).unwrap().1, "rsil");
        assert!(instance_fields(&["xr1", "rsil", "w=1u"]).is_none());
        assert!(instance_fields(&["xr1"]).is_none());
    }

    #[test]
    fn numbers_with_and_without_suffix() {
        assert_eq!(number("13.05u"), Some(13.05e-6));
        assert_eq!(number("2e-06"), Some(2e-6));
        assert_eq!(number("1meg"), Some(1e6));
        assert_eq!(number("10pF"), Some(10e-12));
        assert_eq!(number("x1"), None);
        assert_eq!(number("1x"), None);
        assert_eq!(number("1u2"), None);
        assert_eq!(number("nan"), None);
        assert_eq!(scale("mil"), Some(25.4e-6));
        assert_eq!(scale("q"), None);
    }

    const DIVIDER: &str = "\
* divider, a quarter of V1 at out
V1 in  0   1
R1 in  out 3k
R2 out 0   1k
.control
set wr_singlescale
set wr_vecnames
op
wrdata divider.dat v(out)
.endc
.end
";

    fn fails(name: &str, deck: Option<&str>) -> String {
        let scratch = scratch(name);
        if let Some(deck) = deck {
            fs::write(scratch.0.join("case.sp"), deck).unwrap();
        }
        let error = format!("{:#}", run(&scratch.0, "case.sp", "case.log").expect_err(name));
        let log = std::path::absolute(scratch.0.join("case.log")).unwrap();
        assert!(error.contains(&log.display().to_string()), "{name}: {error}");
        error
    }

    #[test]
    fn divider_runs_and_reads_back() {
        let scratch = scratch("spice-divider");
        fs::write(scratch.0.join("divider.sp"), DIVIDER).unwrap();
        let log = run(&scratch.0, "divider.sp", "divider.log").unwrap();
        assert_eq!(log, fs::read_to_string(scratch.0.join("divider.log")).unwrap());

        let table = Table::read(&scratch.0.join("divider.dat")).unwrap();
        assert!((table.single("v(out)").unwrap() - 0.25).abs() < 1e-9);
    }

    #[test]
    fn unclosed_subcircuit_fails() {
        let deck = DIVIDER.replace("R2 out 0   1k", ".subckt half a b\nR2 out 0   1k");
        fails("spice-unclosed", Some(&deck));
    }

    #[test]
    fn unknown_model_fails() {
        let deck = DIVIDER.replace("R2 out 0   1k", "R2 out 0   1k\nQ1 out out 0 nomodel");
        let error = fails("spice-model", Some(&deck));
        assert!(error.contains("reported 'Error on line"), "{error}");
    }

    // ngspice leaves this run with status 0, so only the log tells
    #[test]
    fn missing_vector_fails() {
        let deck = DIVIDER.replace("v(out)", "v(nowhere)");
        let error = fails("spice-vector", Some(&deck));
        assert!(error.contains("case.sp reported 'Error: no such vector nowhere'"), "{error}");
    }

    #[test]
    fn missing_deck_fails() {
        fails("spice-missing", None);
    }

    #[test]
    fn only_lines_opening_with_error_count() {
        let clean = "Note: no error in the options\nv(out) = 2.5e-01\n* error budget, 1 %\n";
        assert_eq!(fault(clean), None);

        for log in [
            "Circuit: case\nError: unknown subckt: x1 a 0 nosub\n",
            "   error on line 4 or its substitute:\n",
            "ERROR: fatal error in ngspice, exit(1)\n",
            "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n",
        ] {
            assert!(fault(log).is_some(), "{log}");
        }
    }
}
