// ---------------------------------------------------------------------------
// servo.rs : servo loop gain over the external block sweep
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use num_complex::Complex64;

use crate::spice;
use crate::spice::data::Table;

/// Servo output node, which Qf drives and Rb loads.
pub const OUTPUT: &str = "bias";
/// Far end of Rb, Q1's base.
pub const LOAD: &str = "b1";
/// Node that takes Rb's servo-side terminal once the loop is broken.
pub const BREAK: &str = "brk";

/// External DC blocks, 100 pF to 1 uF at five points a decade.
pub fn blocks() -> Vec<f64> {
    (0..=20).map(|step| 100e-12 * 10f64.powf(step as f64 / 5.0)).collect()
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

/// The name of a node without its wiring piece (bias__3 is bias).
fn net_of(node: &str) -> &str {
    node.split("__").next().unwrap_or(node)
}

/// Opens the loop in the darlington subcircuit of `netlist`: the one
/// resistor between the servo output and Q1's base gets a new node in place
/// of its servo-side terminal, and both nodes become ports after VSS.
pub fn open_loop(netlist: &str) -> Result<String> {
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;
    let mut header = 0;
    let mut cut: Vec<usize> = Vec::new();
    for line in netlist.lines() {
        let lower = line.trim().to_lowercase();
        if lower.starts_with(".subckt darlington ") {
            inside = true;
            header += 1;
            lines.push(format!("{} {OUTPUT} {BREAK}", line.trim_end()));
            continue;
        }
        if inside && lower.starts_with(".ends") {
            inside = false;
        }
        if inside && lower.starts_with('x') {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() > 3 {
                let (first, second) = (net_of(words[1]), net_of(words[2]));
                let model = words.iter().rev().find(|w| !w.contains('=')).copied().unwrap_or("");
                let resistor = ["rppd", "rsil", "rhigh"].contains(&model.to_lowercase().as_str());
                let servo_side = match (first, second) {
                    (OUTPUT, LOAD) => Some(1),
                    (LOAD, OUTPUT) => Some(2),
                    _ => None,
                };
                if let (true, Some(index)) = (resistor, servo_side) {
                    let mut words: Vec<String> = words.iter().map(|w| w.to_string()).collect();
                    words[index] = BREAK.to_string();
                    cut.push(lines.len());
                    lines.push(words.join(" "));
                    continue;
                }
            }
        }
        lines.push(line.to_string());
    }
    if header != 1 {
        bail!("{header} subcircuits named darlington in the netlist, the loop can be opened in exactly one");
    }
    if cut.len() != 1 {
        bail!("{} resistors run from {OUTPUT} to {LOAD}; the loop is broken at exactly one", cut.len());
    }
    Ok(lines.join("\n") + "\n")
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// A deck that sweeps the loop gain for every block value. The loop is
/// closed for DC by a 1 MH inductor and driven through a 1 F capacitor, so
/// that above 1 Hz the injection sees the servo output on one side and Rb
/// on the other.
pub fn deck(header: &str, netlist: &str, blocks: &[f64]) -> String {
    let mut deck = String::from("* darlington servo loop gain\n");
    let _ = writeln!(deck, ".include {header}\n.include {netlist}\n");
    // KLU, as in the sign-off decks: the default solver's operating point
    // struggles on the RF floorplan's extracted netlist.
    deck.push_str(
        "xdut        in   out  vcc  vss  bias brk darlington\n\
         vcc_ext     vcc  0    dc {vdd}\n\
         vss_ext     vss  0    dc 0\n\
         lbrk_ext    bias brk  1e6\n\
         cinj_ext    brk  inj  1\n\
         vinj_ext    inj  0    dc 0 ac 1\n\
         rsrc_ext    p1   0    50\n\
         cblk1_ext   p1   in   {cblock_ext}\n\
         cblk2_ext   out  p2   {cblock_ext}\n\
         rload_ext   p2   0    50\n\
         .param cblock_ext = 1u\n\n\
         .control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\noption klu\n",
    );
    // alter sets both blocks in place. alterparam with reset parses the
    // whole netlist again for every block, which took three quarters of the
    // run on the RF floorplan's extracted netlist (CI budget, section 12).
    for (index, block) in blocks.iter().enumerate() {
        let _ = writeln!(deck, "alter cblk1_ext = {block:e}\nalter cblk2_ext = {block:e}");
        let _ = writeln!(deck, "ac dec 40 1 100meg");
        let _ = writeln!(deck, "let gain = -v(bias) / v(brk)");
        let _ = writeln!(deck, "wrdata loop_{index}.dat real(gain) imag(gain)");
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

// ---------------------------------------------------------------------------
// Margins
// ---------------------------------------------------------------------------

/// Crossover and phase margin of one loop gain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Margin {
    pub crossover_hz: f64,
    pub phase_margin_deg: f64,
}

/// First fall of |gain| through 1, found on a straight line in log |gain|
/// against log f, with the phase unwrapped from the lowest frequency. The
/// loop must start above 1, and a loop that never falls through 1 has no
/// margin to state.
pub fn margin(frequency: &[f64], gain: &[Complex64]) -> Result<Margin> {
    if frequency.len() != gain.len() || frequency.len() < 2 {
        bail!("{} frequencies against {} loop gains", frequency.len(), gain.len());
    }
    if frequency.windows(2).any(|pair| !(pair[1] > pair[0])) || frequency[0] <= 0.0 {
        bail!("frequencies do not rise from above 0");
    }
    if gain.iter().any(|g| !g.re.is_finite() || !g.im.is_finite()) {
        bail!("loop gain is not finite");
    }
    if gain[0].norm() <= 1.0 {
        bail!("loop gain is {:.3} at {:.3e} Hz, not above 1", gain[0].norm(), frequency[0]);
    }

    // unwrapped phase in degrees
    let mut phase = Vec::with_capacity(gain.len());
    let mut previous = gain[0].arg().to_degrees();
    phase.push(previous);
    for g in &gain[1..] {
        let mut next = g.arg().to_degrees();
        while next - previous > 180.0 {
            next -= 360.0;
        }
        while next - previous < -180.0 {
            next += 360.0;
        }
        phase.push(next);
        previous = next;
    }

    for index in 1..gain.len() {
        let (above, below) = (gain[index - 1].norm(), gain[index].norm());
        if above > 1.0 && below <= 1.0 {
            let fraction = above.ln() / (above.ln() - below.ln());
            let log_f = frequency[index - 1].ln() + fraction * (frequency[index].ln() - frequency[index - 1].ln());
            let at = phase[index - 1] + fraction * (phase[index] - phase[index - 1]);
            return Ok(Margin { crossover_hz: log_f.exp(), phase_margin_deg: 180.0 + at });
        }
    }
    bail!("loop gain never falls through 1 up to {:.3e} Hz", frequency[frequency.len() - 1])
}

/// Worst phase margin and highest crossover over the block sweep, with the
/// block value of the worst margin.
pub fn figures(blocks: &[f64], margins: &[Margin]) -> Result<Vec<(String, f64)>> {
    if blocks.is_empty() || blocks.len() != margins.len() {
        bail!("{} block values against {} margins", blocks.len(), margins.len());
    }
    let (worst, at) = margins
        .iter()
        .zip(blocks)
        .map(|(m, block)| (m.phase_margin_deg, *block))
        .fold((f64::INFINITY, 0.0), |best, next| if next.0 < best.0 { next } else { best });
    let crossover = margins.iter().map(|m| m.crossover_hz).fold(f64::NEG_INFINITY, f64::max);
    Ok(vec![
        ("pm_min_deg".to_string(), worst),
        ("pm_worst_block_nf".to_string(), at * 1e9),
        ("fc_max_khz".to_string(), crossover * 1e-3),
    ])
}

fn read_margin(path: &Path) -> Result<Margin> {
    let table = Table::read(path)?;
    let frequency = table.real("frequency")?;
    let re = table.real("real(gain)")?;
    let im = table.real("imag(gain)")?;
    let gain: Vec<Complex64> = re.iter().zip(&im).map(|(r, i)| Complex64::new(*r, *i)).collect();
    margin(&frequency, &gain).with_context(|| path.display().to_string())
}

/// The command bench: opens the loop in $SIGNOFF_NETLIST, sweeps the block
/// with the corner's $SIGNOFF_HEADER in $SIGNOFF_DIR and prints the figures.
pub fn run() -> Result<Vec<(String, f64)>> {
    let variable = |name: &str| std::env::var(name).map_err(|_| anyhow!("${name} is not set; signoff runs this bench"));
    let dir = std::path::PathBuf::from(variable("SIGNOFF_DIR")?);
    let header = variable("SIGNOFF_HEADER")?;
    let netlist_path = variable("SIGNOFF_NETLIST")?;

    let netlist = fs::read_to_string(&netlist_path).with_context(|| format!("reading {netlist_path}"))?;
    let opened = dir.join("open_loop.spice");
    fs::write(&opened, open_loop(&netlist)?)?;

    let blocks = blocks();
    let deck_path = dir.join("loop.sp");
    fs::write(&deck_path, deck(&header, &opened.display().to_string(), &blocks))?;
    spice::run(&dir, "loop.sp", "loop.log")?;

    let mut margins = Vec::with_capacity(blocks.len());
    for index in 0..blocks.len() {
        margins.push(read_margin(&dir.join(format!("loop_{index}.dat")))?);
    }
    figures(&blocks, &margins)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(points: usize, gain: impl Fn(f64) -> Complex64) -> (Vec<f64>, Vec<Complex64>) {
        let frequency: Vec<f64> = (0..points).map(|k| 10f64.powf(k as f64 / 40.0)).collect();
        let values = frequency.iter().map(|&f| gain(f)).collect();
        (frequency, values)
    }

    fn two_pole(dc: f64, first: f64, second: f64) -> impl Fn(f64) -> Complex64 {
        move |f| Complex64::new(dc, 0.0) / ((Complex64::new(1.0, f / first)) * Complex64::new(1.0, f / second))
    }

    // By hand: |L| = 1 where (1 + x/p1^2)(1 + x/p2^2) = A^2 with x = f^2,
    // and the margin is 180 - atan(fc/p1) - atan(fc/p2).
    #[test]
    fn two_pole_loop_matches_hand_value() {
        let (dc, first, second): (f64, f64, f64) = (1000.0, 100.0, 100e3);
        let (b, c) = (1.0 / (first * first) + 1.0 / (second * second), 1.0 - dc * dc);
        let a = 1.0 / (first * first * second * second);
        let x = (-b + (b * b - 4.0 * a * c).sqrt()) / (2.0 * a);
        let fc = x.sqrt();
        let pm = 180.0 - (fc / first).atan().to_degrees() - (fc / second).atan().to_degrees();

        let (frequency, gain) = sweep(321, two_pole(dc, first, second));
        let found = margin(&frequency, &gain).unwrap();
        assert!((found.crossover_hz / fc - 1.0).abs() < 2e-3, "{} against {fc}", found.crossover_hz);
        assert!((found.phase_margin_deg - pm).abs() < 0.2, "{} against {pm}", found.phase_margin_deg);
        assert!(pm > 40.0 && pm < 60.0, "the hand case sits near the 45 degree limit: {pm}");
    }

    #[test]
    fn phase_past_minus_180_unwraps() {
        // three poles: the phase passes -180 before crossover
        let three = |f: f64| two_pole(1e4, 10.0, 1e3)(f) / Complex64::new(1.0, f / 2e3);
        let (frequency, gain) = sweep(321, three);
        assert!(margin(&frequency, &gain).unwrap().phase_margin_deg < 0.0);
    }

    #[test]
    fn loop_without_crossing_fails() {
        let (frequency, gain) = sweep(81, two_pole(1e6, 10.0, 1e6));
        assert!(margin(&frequency, &gain).unwrap_err().to_string().contains("never falls"));
        let (frequency, gain) = sweep(81, two_pole(0.5, 10.0, 1e6));
        assert!(margin(&frequency, &gain).is_err());
    }

    #[test]
    fn garbled_sweeps_fail() {
        let (frequency, mut gain) = sweep(81, two_pole(100.0, 10.0, 1e4));
        assert!(margin(&frequency[..40], &gain).is_err());
        gain[10] = Complex64::new(f64::NAN, 0.0);
        assert!(margin(&frequency, &gain).is_err());
        let backward: Vec<f64> = frequency.iter().rev().copied().collect();
        assert!(margin(&backward, &sweep(81, two_pole(100.0, 10.0, 1e4)).1).is_err());
    }

    #[test]
    fn worst_margin_in_both_orders() {
        let low = Margin { crossover_hz: 50e3, phase_margin_deg: 44.9 };
        let high = Margin { crossover_hz: 90e3, phase_margin_deg: 80.0 };
        for (margins, blocks) in [([low, high], [1e-9, 1e-6]), ([high, low], [1e-6, 1e-9])] {
            let figures = figures(&blocks, &margins).unwrap();
            assert_eq!(figures[0], ("pm_min_deg".to_string(), 44.9));
            assert!((figures[1].1 - 1.0).abs() < 1e-9);
            assert!((figures[2].1 - 90.0).abs() < 1e-9);
        }
        assert!(figures(&[], &[]).is_err());
    }

    #[test]
    fn sweep_covers_four_points_a_decade() {
        let blocks = blocks();
        assert!((blocks[0] / 100e-12 - 1.0).abs() < 1e-12);
        assert!((blocks[blocks.len() - 1] / 1e-6 - 1.0).abs() < 1e-9);
        assert!(blocks.len() - 1 >= 4 * 4);
    }

    // A loop whose crossover scales with the block: bias = -10 v(in), and
    // IN hangs on 1 kohm from brk and on the block and 50 ohm to ground, so
    // the gain 10 |Z| / |1k + Z| falls through 1 where |Z| = |1k + Z| / 10.
    const TOY: &str = ".subckt darlington in out vcc vss bias brk\n\
        rb    brk  in   1k\n\
        ebias bias vss  in vss -10\n\
        rout  out  vss  50\n\
        .ends darlington\n";

    // Crossover where 10 |Z| = |1k + Z| with Z = 50 - j / (w C), by hand
    fn toy_crossover_hz(block: f64) -> f64 {
        // 100 |Z|^2 = (1000 + 50)^2 + X^2 with |Z|^2 = 50^2 + X^2
        let reactance = ((1050.0f64.powi(2) - 100.0 * 50.0f64.powi(2)) / 99.0).sqrt();
        1.0 / (2.0 * std::f64::consts::PI * block * reactance)
    }

    #[test]
    fn deck_sets_each_block_in_turn() {
        let run = crate::spice::scratch("servo-deck");
        let header = run.0.join("header.spice");
        let cell = run.0.join("toy.spice");
        fs::write(&header, ".param vdd=3.3\n").unwrap();
        fs::write(&cell, TOY).unwrap();
        let blocks = [1e-6, 100e-12, 1e-9];
        let text = deck(&header.display().to_string(), &cell.display().to_string(), &blocks);
        fs::write(run.0.join("loop.sp"), text).unwrap();
        spice::run(&run.0, "loop.sp", "loop.log").unwrap();
        for (index, block) in blocks.iter().enumerate() {
            let found = read_margin(&run.0.join(format!("loop_{index}.dat"))).unwrap().crossover_hz;
            let known = toy_crossover_hz(*block);
            assert!((found / known - 1.0).abs() < 0.02, "block {block:e}: {found} against {known} Hz");
        }
    }

    const SCHEMATIC: &str = ".subckt darlington IN OUT VCC VSS\n\
        XRB bias b1 VSS rppd w=0.5u l=1u\n\
        XRPD bias VSS VSS rhigh w=0.5u l=17u b=1\n\
        XQF cf gi bias VSS npn13G2 Nx=1\n\
        .ends darlington\n";

    #[test]
    fn loop_opens_at_rb_only() {
        let opened = open_loop(SCHEMATIC).unwrap();
        assert!(opened.contains(".subckt darlington IN OUT VCC VSS bias brk"));
        assert!(opened.contains("XRB brk b1 VSS rppd"));
        assert!(opened.contains("XRPD bias VSS"));
        assert!(opened.contains("XQF cf gi bias"));
    }

    #[test]
    fn extracted_pieces_and_either_order_open() {
        let extracted = SCHEMATIC.replace("XRB bias b1", "XR7 b1__2 bias__4");
        let opened = open_loop(&extracted).unwrap();
        assert!(opened.contains("XR7 b1__2 brk VSS rppd"), "{opened}");
    }

    #[test]
    fn missing_or_doubled_cut_fails() {
        assert!(open_loop(&SCHEMATIC.replace("XRB bias b1", "XRB bias b2")).is_err());
        let doubled = SCHEMATIC.replace("XRPD bias VSS", "XRPD bias b1");
        assert!(open_loop(&doubled).unwrap_err().to_string().contains("2 resistors"));
        assert!(open_loop("* empty\n").is_err());
    }
}
