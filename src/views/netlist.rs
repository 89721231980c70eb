// ---------------------------------------------------------------------------
// netlist.rs : schematic SPICE writer in the kit's device forms
// ---------------------------------------------------------------------------

use std::fmt::Write;

use crate::design::{Design, Device, Kind, Nm};

/// Size in the form the kit's netlists use, such as 2.4u.
pub fn um(nm: Nm) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// Instance names of a device's repeated copies (XRBIAS_1, XRBIAS_2, ...).
pub fn instance_names(device: &Device) -> Vec<String> {
    let base = format!("X{}", device.name.to_uppercase());
    match device.kind.copies() {
        1 => vec![base],
        n => (1..=n).map(|k| format!("{base}_{k}")).collect(),
    }
}

fn instance_line(name: &str, device: &Device, substrate: &str) -> String {
    let nets = device.nets.join(" ");
    match &device.kind {
        Kind::Rppd { w, l, .. } | Kind::Rsil { w, l, .. } => {
            format!("{name} {nets} {substrate} {} w={} l={}", device.kind.kit_name(), um(*w), um(*l))
        }
        Kind::Rhigh { w, l, bends } => {
            format!("{name} {nets} {substrate} {} w={} l={} b={bends}", device.kind.kit_name(), um(*w), um(*l))
        }
        Kind::CapCmim { w, l, .. } => format!("{name} {nets} cap_cmim w={} l={}", um(*w), um(*l)),
        Kind::Npn13g2 { nx, .. } => format!("{name} {nets} {substrate} npn13G2 Nx={nx}"),
        Kind::NmosLv { w, l, fingers } | Kind::PmosLv { w, l, fingers } => {
            format!("{name} {nets} {} w={} l={} ng={fingers}", device.kind.kit_name(), um(*w), um(*l))
        }
    }
}

pub fn write(design: &Design, source: &str) -> String {
    let mut out = String::new();
    let rule = "*".to_string() + &"-".repeat(75);
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "* {}.spice : schematic of {}", design.name, design.name);
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "* Written by letloop build from {source}. Do not edit.");
    let _ = writeln!(out);
    let _ = writeln!(out, ".subckt {} {}", design.name, design.ports.join(" "));
    for device in &design.devices {
        for name in instance_names(device) {
            let _ = writeln!(out, "{}", instance_line(&name, device, &design.substrate));
        }
    }
    let _ = writeln!(out, ".ends {}", design.name);
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::parse;

    const DESIGN: &str = r#"
        name = "pair"
        topology = "test"
        ports = ["A", "B", "VSS"]
        substrate = "VSS"
        [[device]]
        name = "Rbias"
        kind = "rppd"
        w = 2.0
        l = 9.005
        segments = 3
        nets = { plus = "A", minus = "B" }
        [[device]]
        name = "Q2"
        kind = "npn13g2"
        nx = 10
        count = 2
        nets = { c = "B", b = "A", e = "VSS" }
        [[device]]
        name = "C1"
        kind = "cap_cmim"
        w = 50
        l = 50
        count = 1
        nets = { top = "A", bottom = "VSS" }
    "#;

    #[test]
    fn repeats_instances_and_never_writes_m() {
        let text = write(&parse(DESIGN).unwrap(), "pair.toml");
        assert!(text.contains("XRBIAS_1 A B VSS rppd w=2u l=9.005u"));
        assert!(text.contains("XRBIAS_3 A B VSS rppd w=2u l=9.005u"));
        assert!(!text.contains("XRBIAS_4"));
        assert!(text.contains("XQ2_2 B A VSS VSS npn13G2 Nx=10"));
        assert!(text.contains("XC1 A VSS cap_cmim w=50u l=50u"));
        assert!(text.contains(".subckt pair A B VSS"));
        assert!(!text.to_lowercase().contains(" m="));
    }

    #[test]
    fn sizes_print_without_trailing_zeros() {
        assert_eq!(um(2000), "2u");
        assert_eq!(um(2400), "2.4u");
        assert_eq!(um(505), "0.505u");
    }
}
