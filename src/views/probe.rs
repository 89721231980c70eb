// ---------------------------------------------------------------------------
// probe.rs : loop probe at Q1's base for the loop-gain bench
// ---------------------------------------------------------------------------
// Tian's double injection breaks the loop at one node with a zero-volt
// source in series and a zero-amp source to ground. The probe is placed
// where the gain-block article breaks the loop: Q1's base terminal moves to
// a new node, LOOP_NODE, and VLOOP runs from there to the node the terminal
// was on; ILOOP injects into that node. The same converter serves the
// schematic netlist and the klayout-pex netlist, whose base node is one
// node of the labelled base net.

use anyhow::{bail, Result};

use crate::design::Design;
use crate::report::compare::find_hbts;

/// Device whose base the probe breaks
pub const PROBED_DEVICE: &str = "Q1";
/// Node that Q1's base terminal moves to
pub const LOOP_NODE: &str = "loop_q1b";
pub const VOLTAGE_PROBE: &str = "vloop";
pub const CURRENT_PROBE: &str = "iloop";

/// The netlist `text` with the loop probe at Q1's base, inside the
/// subcircuit `design.name`. Q1 must be one instance found once by its
/// nets; a netlist that already uses the probe's names fails.
pub fn insert(text: &str, origin: &str, design: &Design) -> Result<String> {
    let q1: Vec<_> = find_hbts(text, origin, design)?.into_iter().filter(|h| h.device == PROBED_DEVICE).collect();
    let [q1] = &q1[..] else {
        bail!("{origin}: the probe breaks one base, and {PROBED_DEVICE} has {} instances", q1.len());
    };
    let taken = |name: &str| {
        text.lines()
            .flat_map(|line| line.split_whitespace())
            .any(|field| field.eq_ignore_ascii_case(name))
    };
    for name in [LOOP_NODE, VOLTAGE_PROBE, CURRENT_PROBE] {
        if taken(name) {
            bail!("{origin}: {name} is already used, so the loop probe cannot be placed");
        }
    }

    // the instance with its continuation lines, rewritten on one line
    let lines: Vec<&str> = text.lines().collect();
    let mut out = String::new();
    let mut inside = false;
    let mut placed = 0;
    let mut index = 0;
    while index < lines.len() {
        let line = lines[index];
        let fields: Vec<&str> = line.split_whitespace().collect();
        let first = fields.first().map(|f| f.to_ascii_lowercase()).unwrap_or_default();
        if first == ".subckt" {
            inside = fields.get(1).is_some_and(|name| name.eq_ignore_ascii_case(&design.name));
        } else if first.starts_with(".ends") {
            inside = false;
        }
        if !(inside && fields.first().is_some_and(|f| f.eq_ignore_ascii_case(&q1.instance))) {
            out.push_str(line);
            out.push('\n');
            index += 1;
            continue;
        }

        let mut whole: Vec<String> = fields.iter().map(|f| f.to_string()).collect();
        index += 1;
        while let Some(rest) = lines.get(index).and_then(|l| l.trim_start().strip_prefix('+')) {
            whole.extend(rest.split_whitespace().map(str::to_string));
            index += 1;
        }
        if whole.get(2).map(String::as_str) != Some(q1.base_node.as_str()) {
            bail!("{origin}: {} does not hold its base node {} in third place", q1.instance, q1.base_node);
        }
        whole[2] = LOOP_NODE.to_string();
        let base = &q1.base_node;
        out.push_str(&whole.join(" "));
        out.push('\n');
        out.push_str(&format!(
            "* loop probe of the loop-gain bench, written by letloop from {origin}\n\
             {VOLTAGE_PROBE} {LOOP_NODE} {base} dc 0 ac 0\n\
             {CURRENT_PROBE} 0 {base} dc 0 ac 0\n"
        ));
        placed += 1;
    }
    if placed != 1 {
        bail!("{origin}: {} placed {placed} times inside {}", q1.instance, design.name);
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::parse;

    const DESIGN: &str = r#"
        name = "darlington"
        topology = "darlington"
        ports = ["IN", "OUT", "VCC", "VSS"]
        substrate = "VSS"
        [[device]]
        name = "Q1"
        kind = "npn13g2"
        nx = 10
        count = 1
        nets = { c = "c1", b = "b1", e = "e1" }
        [[device]]
        name = "Q2"
        kind = "npn13g2"
        nx = 10
        count = 1
        nets = { c = "OUT", b = "e1", e = "VSS" }
        [[device]]
        name = "Rs"
        kind = "rppd"
        w = 2.0
        l = 2.0
        segments = 1
        nets = { plus = "IN", minus = "b1" }
        [[device]]
        name = "Rc1"
        kind = "rppd"
        w = 2.0
        l = 2.0
        segments = 1
        nets = { plus = "VCC", minus = "c1" }
    "#;

    fn design() -> Design {
        parse(DESIGN).unwrap()
    }

    fn netlist(body: &str) -> String {
        format!(".subckt darlington IN OUT VCC VSS\n{body}.ends darlington\n")
    }

    const Q2: &str = "XQ2 OUT e1 VSS VSS npn13G2 Nx=10\n";

    #[test]
    fn base_moves_to_the_probe() {
        let text = netlist(&format!("XQ1 c1 b1 e1 VSS npn13G2 Nx=10\nR1 b1 IN 10\n{Q2}"));
        let probed = insert(&text, "case", &design()).unwrap();
        assert!(probed.contains("XQ1 c1 loop_q1b e1 VSS npn13G2 Nx=10\n"), "{probed}");
        assert!(probed.contains("\nvloop loop_q1b b1 dc 0 ac 0\n"), "{probed}");
        assert!(probed.contains("\niloop 0 b1 dc 0 ac 0\n"), "{probed}");
        // nothing else changes
        assert!(probed.contains("R1 b1 IN 10\n"));
        assert!(probed.contains(Q2));
        assert_eq!(probed.matches("loop_q1b").count(), 2);
    }

    // klayout-pex's node of the base net and a continuation line
    #[test]
    fn extracted_base_node_and_continuation() {
        let text = netlist(&format!("XQ1 c1__2 b1__7 e1__1\n+ VSS npn13G2 Nx=10\nR5 b1__7 b1__3 0.4\n{Q2}"));
        let probed = insert(&text, "case", &design()).unwrap();
        assert!(probed.contains("XQ1 c1__2 loop_q1b e1__1 VSS npn13G2 Nx=10\n"), "{probed}");
        assert!(probed.contains("vloop loop_q1b b1__7 dc 0 ac 0\n"), "{probed}");
        assert!(probed.contains("iloop 0 b1__7 dc 0 ac 0\n"), "{probed}");
        assert!(!probed.contains("\n+ VSS"));
    }

    #[test]
    fn missing_q1_fails() {
        let text = netlist(Q2);
        let error = format!("{:#}", insert(&text, "case", &design()).unwrap_err());
        assert!(error.contains("Q1"), "{error}");
    }

    #[test]
    fn q1_twice_fails() {
        let text = netlist(&format!("XQ1 c1 b1 e1 VSS npn13G2 Nx=10\nXQ1B c1 b1 e1 VSS npn13G2 Nx=10\n{Q2}"));
        let error = format!("{:#}", insert(&text, "case", &design()).unwrap_err());
        assert!(error.contains("Q1 found 2 times"), "{error}");
    }

    #[test]
    fn netlist_with_a_probe_already_fails() {
        let text = netlist(&format!("XQ1 c1 b1 e1 VSS npn13G2 Nx=10\nvloop b1 0 0\n{Q2}"));
        let error = format!("{:#}", insert(&text, "case", &design()).unwrap_err());
        assert!(error.contains("vloop is already used"), "{error}");
    }
}
