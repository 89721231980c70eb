// ---------------------------------------------------------------------------
// design.rs : typed block description and kit range checks
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use thiserror::Error;
use toml::{Table, Value};

/// Drawn sizes are integer nanometres.
pub type Nm = i64;

pub const GRID_NM: Nm = 5;

#[derive(Debug, Error)]
pub enum DesignError {
    #[error("{path}: {message}")]
    Read { path: String, message: String },
    #[error("{path}: not valid TOML: {message}")]
    Syntax { path: String, message: String },
    #[error("{0}")]
    Top(String),
    #[error("device {device}: field {field}: {message}")]
    Field { device: String, field: String, message: String },
    #[error("device {device}: {message}")]
    Device { device: String, message: String },
    #[error("net {net}: {message}")]
    Net { net: String, message: String },
    #[error("wiring {entry}: {message}")]
    Wiring { entry: String, message: String },
}

fn field_error(device: &str, field: &str, message: impl Into<String>) -> DesignError {
    DesignError::Field { device: device.into(), field: field.into(), message: message.into() }
}

// ---------------------------------------------------------------------------
// Kit ranges
// ---------------------------------------------------------------------------

pub struct Range {
    pub min: Nm,
    pub max: Nm,
}

pub const RPPD_W: Range = Range { min: 500, max: 100_000 };
pub const RPPD_L: Range = Range { min: 500, max: 500_000 };
pub const RSIL_W: Range = Range { min: 500, max: 100_000 };
pub const RSIL_L: Range = Range { min: 500, max: 500_000 };
/// rhigh segment length: the kit PCell's Lmin of 0.96 um; width as rppd.
pub const RHIGH_W: Range = Range { min: 500, max: 100_000 };
pub const RHIGH_L: Range = Range { min: 960, max: 500_000 };
/// A bent rhigh keeps both heads on one side only with an odd bend count.
pub const RHIGH_BENDS_MAX: u32 = 99;
pub const CMIM_SIDE: Range = Range { min: 1_140, max: 75_000 };
pub const CMIM_MAX_AREA_UM2: f64 = 5625.0;
pub const NMOS_LV_W: Range = Range { min: 150, max: 100_000 };
pub const NMOS_LV_L: Range = Range { min: 130, max: 10_000 };
pub const NPN_NX_MAX: u32 = 10;

// ---------------------------------------------------------------------------
// Device kinds
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    Rppd { w: Nm, l: Nm, segments: u32 },
    Rsil { w: Nm, l: Nm, segments: u32 },
    /// Bent high-ohmic poly resistor from the kit PCell: `bends` + 1
    /// segments of length `l`, both heads on one side.
    Rhigh { w: Nm, l: Nm, bends: u32 },
    CapCmim { w: Nm, l: Nm, count: u32 },
    Npn13g2 { nx: u32, count: u32 },
    NmosLv { w: Nm, l: Nm, fingers: u32 },
    PmosLv { w: Nm, l: Nm, fingers: u32 },
}

impl Kind {
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Kind::Rppd { .. } | Kind::Rsil { .. } | Kind::Rhigh { .. } => &["plus", "minus"],
            Kind::CapCmim { .. } => &["top", "bottom"],
            Kind::Npn13g2 { .. } => &["c", "b", "e"],
            Kind::NmosLv { .. } | Kind::PmosLv { .. } => &["d", "g", "s", "body"],
        }
    }

    /// Repeated instances that the netlist writes for this device.
    pub fn copies(&self) -> u32 {
        match *self {
            Kind::Rppd { segments, .. } | Kind::Rsil { segments, .. } => segments,
            Kind::CapCmim { count, .. } | Kind::Npn13g2 { count, .. } => count,
            Kind::NmosLv { .. } | Kind::PmosLv { .. } | Kind::Rhigh { .. } => 1,
        }
    }

    pub fn kit_name(&self) -> &'static str {
        match self {
            Kind::Rppd { .. } => "rppd",
            Kind::Rsil { .. } => "rsil",
            Kind::Rhigh { .. } => "rhigh",
            Kind::CapCmim { .. } => "cap_cmim",
            Kind::Npn13g2 { .. } => "npn13G2",
            Kind::NmosLv { .. } => "sg13_lv_nmos",
            Kind::PmosLv { .. } => "sg13_lv_pmos",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    /// Net of each terminal, in the order of `Kind::terminals`.
    pub nets: Vec<String>,
    pub pinned: Option<String>,
}

impl Device {
    pub fn net(&self, terminal: &str) -> &str {
        let index = self.kind.terminals().iter().position(|t| *t == terminal).unwrap_or_else(|| {
            panic!("device {} has no terminal {}", self.name, terminal)
        });
        &self.nets[index]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub name: String,
    pub topology: String,
    pub ports: Vec<String>,
    pub substrate: String,
    pub targets: BTreeMap<String, f64>,
    pub devices: Vec<Device>,
    /// Wiring whose series resistance the wiring table reports.
    pub branches: Vec<BranchSpec>,
    pub loops: Vec<LoopSpec>,
    /// Devices drawn as the RF core, and the box that must hold them.
    pub floorplan: Option<Floorplan>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Floorplan {
    pub core: Vec<String>,
    /// Lower left and upper right corners, nm
    pub core_box: [Nm; 4],
}

/// End of a branch at the port's own pin rather than at a device.
pub const PIN: &str = "pin";

/// A current path on one net, from one device's terminals (or the port's
/// pin, named PIN) to another's.
#[derive(Debug, Clone, PartialEq)]
pub struct BranchSpec {
    pub net: String,
    pub from: String,
    pub to: String,
    pub budget_ohm: f64,
}

impl BranchSpec {
    pub fn name(&self) -> String {
        format!("{}:{}-{}", self.net, self.from, self.to)
    }
}

/// A signal loop, as the branches its current runs through in turn. The
/// ohm budget, when given, bounds the sum of its branches' resistance.
#[derive(Debug, Clone, PartialEq)]
pub struct LoopSpec {
    pub name: String,
    pub branches: Vec<String>,
    pub budget_ph: f64,
    pub budget_ohm: Option<f64>,
}

impl Design {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    /// Inner nets at HBT terminals, which benches probe by name.
    pub fn probed_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for device in &self.devices {
            if let Kind::Npn13g2 { .. } = device.kind {
                for net in &device.nets {
                    if !self.ports.contains(net) && !nets.contains(net) {
                        nets.push(net.clone());
                    }
                }
            }
        }
        nets
    }
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

pub fn load(path: &Path) -> Result<Design, DesignError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DesignError::Read { path: path.display().to_string(), message: e.to_string() })?;
    parse(&text).map_err(|e| match e {
        DesignError::Syntax { message, .. } => {
            DesignError::Syntax { path: path.display().to_string(), message }
        }
        other => other,
    })
}

pub fn parse(text: &str) -> Result<Design, DesignError> {
    let table: Table = text
        .parse()
        .map_err(|e: toml::de::Error| DesignError::Syntax { path: "<text>".into(), message: e.to_string() })?;

    for key in table.keys() {
        if !["name", "topology", "ports", "substrate", "targets", "device", "branch", "loop", "floorplan"].contains(&key.as_str()) {
            return Err(DesignError::Top(format!("unknown top-level key {key}")));
        }
    }

    let name = top_string(&table, "name")?;
    let topology = top_string(&table, "topology")?;
    let substrate = top_string(&table, "substrate")?;
    let ports = match table.get("ports") {
        Some(Value::Array(items)) => items
            .iter()
            .map(|v| v.as_str().map(str::to_owned))
            .collect::<Option<Vec<_>>>()
            .ok_or_else(|| DesignError::Top("ports must be a list of names".into()))?,
        _ => return Err(DesignError::Top("missing key ports (a list of names)".into())),
    };

    let mut targets = BTreeMap::new();
    if let Some(value) = table.get("targets") {
        let t = value.as_table().ok_or_else(|| DesignError::Top("targets must be a table".into()))?;
        for (key, v) in t {
            let number = v
                .as_float()
                .or_else(|| v.as_integer().map(|i| i as f64))
                .ok_or_else(|| DesignError::Top(format!("target {key} must be a number")))?;
            targets.insert(key.clone(), number);
        }
    }

    let entries = match table.get("device") {
        Some(Value::Array(items)) => items,
        _ => return Err(DesignError::Top("no [[device]] entries".into())),
    };
    let mut devices = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let t = entry
            .as_table()
            .ok_or_else(|| DesignError::Top(format!("device entry {} is not a table", index + 1)))?;
        devices.push(parse_device(t, index)?);
    }

    let (branches, loops) = parse_wiring(&table)?;
    let floorplan = parse_floorplan(&table, &devices)?;
    let design = Design { name, topology, ports, substrate, targets, devices, branches, loops, floorplan };
    check_connectivity(&design)?;
    check_wiring(&design)?;
    Ok(design)
}

// ---------------------------------------------------------------------------
// Floorplan
// ---------------------------------------------------------------------------

fn parse_floorplan(table: &Table, devices: &[Device]) -> Result<Option<Floorplan>, DesignError> {
    let Some(value) = table.get("floorplan") else { return Ok(None) };
    let error = |message: String| DesignError::Top(format!("floorplan: {message}"));
    let t = value.as_table().ok_or_else(|| error("must be a table".into()))?;
    for key in t.keys() {
        if !["core", "core_box_um"].contains(&key.as_str()) {
            return Err(error(format!("unknown key {key}")));
        }
    }

    let core = match t.get("core") {
        Some(Value::Array(items)) => items.iter().map(|v| v.as_str().map(str::to_owned)).collect::<Option<Vec<_>>>(),
        _ => None,
    };
    let core = core.filter(|c| !c.is_empty()).ok_or_else(|| error("core must be a list of device names".into()))?;
    for name in &core {
        if !devices.iter().any(|d| &d.name == name) {
            return Err(error(format!("core names {name}, which is not a device")));
        }
        if core.iter().filter(|n| *n == name).count() > 1 {
            return Err(error(format!("core names {name} twice")));
        }
    }

    let corners = match t.get("core_box_um") {
        Some(Value::Array(items)) if items.len() == 4 => {
            items.iter().map(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64))).collect::<Option<Vec<f64>>>()
        }
        _ => None,
    };
    let corners = corners.ok_or_else(|| error("core_box_um must be four numbers, x0 y0 x1 y1 in um".into()))?;
    let mut core_box = [0; 4];
    for (slot, value) in core_box.iter_mut().zip(&corners) {
        let nm = value * 1000.0;
        if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 || nm.round() % 5.0 != 0.0 {
            return Err(error(format!("core_box_um value {value} is off the 5 nm grid")));
        }
        *slot = nm.round() as Nm;
    }
    if core_box[2] <= core_box[0] || core_box[3] <= core_box[1] {
        return Err(error("core_box_um must run from the lower left to the upper right corner".into()));
    }
    Ok(Some(Floorplan { core, core_box }))
}

// ---------------------------------------------------------------------------
// Wiring entries
// ---------------------------------------------------------------------------

fn wiring_error(entry: &str, message: impl Into<String>) -> DesignError {
    DesignError::Wiring { entry: entry.into(), message: message.into() }
}

fn known_keys(t: &Table, entry: &str, keys: &[&str]) -> Result<(), DesignError> {
    match t.keys().find(|key| !keys.contains(&key.as_str())) {
        Some(key) => Err(wiring_error(entry, format!("unknown key {key}"))),
        None => Ok(()),
    }
}

fn string(t: &Table, entry: &str, key: &str) -> Result<String, DesignError> {
    t.get(key)
        .and_then(Value::as_str)
        .map(str::to_owned)
        .ok_or_else(|| wiring_error(entry, format!("missing key {key} (a string)")))
}

/// A budget of the drawn wiring: none when the key is absent, else a
/// finite number of at least zero.
fn budget(t: &Table, entry: &str, key: &str, unit: &str) -> Result<Option<f64>, DesignError> {
    let Some(value) = t.get(key) else { return Ok(None) };
    let number = value
        .as_float()
        .or_else(|| value.as_integer().map(|i| i as f64))
        .ok_or_else(|| wiring_error(entry, format!("{key} must be a number in {unit}")))?;
    if !number.is_finite() || number < 0.0 {
        return Err(wiring_error(entry, format!("{key} of {number} {unit} must be finite and at least zero")));
    }
    Ok(Some(number))
}

fn required_budget(t: &Table, entry: &str, key: &str, unit: &str) -> Result<f64, DesignError> {
    budget(t, entry, key, unit)?.ok_or_else(|| wiring_error(entry, format!("missing key {key} (a budget in {unit})")))
}

fn parse_wiring(table: &Table) -> Result<(Vec<BranchSpec>, Vec<LoopSpec>), DesignError> {
    let entries = |key: &str| -> Result<Vec<&Table>, DesignError> {
        match table.get(key) {
            None => Ok(Vec::new()),
            Some(Value::Array(items)) => items
                .iter()
                .enumerate()
                .map(|(index, item)| {
                    item.as_table().ok_or_else(|| DesignError::Top(format!("{key} entry {} is not a table", index + 1)))
                })
                .collect(),
            Some(_) => Err(DesignError::Top(format!("{key} must be a list of [[{key}]] tables"))),
        }
    };

    let mut branches = Vec::new();
    for (index, t) in entries("branch")?.into_iter().enumerate() {
        let entry = format!("branch {}", index + 1);
        known_keys(t, &entry, &["net", "from", "to", "budget_ohm"])?;
        let mut branch = BranchSpec {
            net: string(t, &entry, "net")?,
            from: string(t, &entry, "from")?,
            to: string(t, &entry, "to")?,
            budget_ohm: 0.0,
        };
        branch.budget_ohm = required_budget(t, &branch.name(), "budget_ohm", "ohm")?;
        branches.push(branch);
    }

    let mut loops = Vec::new();
    for (index, t) in entries("loop")?.into_iter().enumerate() {
        let name = string(t, &format!("loop {}", index + 1), "name")?;
        let list = match t.get("branches") {
            Some(Value::Array(items)) => items.iter().map(|v| v.as_str().map(str::to_owned)).collect::<Option<Vec<_>>>(),
            _ => None,
        };
        let list = list.filter(|l| !l.is_empty()).ok_or_else(|| wiring_error(&name, "branches must be a list of branch names"))?;
        known_keys(t, &name, &["name", "branches", "budget_ph", "budget_ohm"])?;
        loops.push(LoopSpec {
            branches: list,
            budget_ph: required_budget(t, &name, "budget_ph", "pH")?,
            budget_ohm: budget(t, &name, "budget_ohm", "ohm")?,
            name,
        });
    }
    Ok((branches, loops))
}

/// Each end of a branch is a device on its net, or the pin of a port.
fn check_wiring(design: &Design) -> Result<(), DesignError> {
    for branch in &design.branches {
        let error = |message: String| DesignError::Wiring { entry: branch.name(), message };
        if !design.devices.iter().any(|d| d.nets.contains(&branch.net)) {
            return Err(error(format!("no device connects to net {}", branch.net)));
        }
        for end in [&branch.from, &branch.to] {
            if end == PIN {
                if !design.ports.contains(&branch.net) {
                    return Err(error(format!("net {} is not a port, so it has no pin", branch.net)));
                }
                continue;
            }
            match design.device(end) {
                None => return Err(error(format!("no device {end}"))),
                Some(device) if !device.nets.contains(&branch.net) => {
                    return Err(error(format!("device {end} does not connect to net {}", branch.net)))
                }
                Some(_) => {}
            }
        }
        if branch.from == branch.to {
            return Err(error("both ends are the same".into()));
        }
    }
    for spec in &design.loops {
        for name in &spec.branches {
            if !design.branches.iter().any(|b| &b.name() == name) {
                return Err(DesignError::Wiring { entry: spec.name.clone(), message: format!("no branch {name}") });
            }
        }
    }
    Ok(())
}

fn top_string(table: &Table, key: &str) -> Result<String, DesignError> {
    table
        .get(key)
        .and_then(Value::as_str)
        .map(str::to_owned)
        .ok_or_else(|| DesignError::Top(format!("missing key {key} (a string)")))
}

fn parse_device(t: &Table, index: usize) -> Result<Device, DesignError> {
    let name = t
        .get("name")
        .and_then(Value::as_str)
        .map(str::to_owned)
        .ok_or_else(|| DesignError::Top(format!("device entry {} has no name", index + 1)))?;
    let kind_name = t
        .get("kind")
        .and_then(Value::as_str)
        .ok_or_else(|| field_error(&name, "kind", "missing"))?;

    let fields: &[&str] = match kind_name {
        "rppd" | "rsil" => &["w", "l", "segments"],
        "rhigh" => &["w", "l", "bends"],
        "cap_cmim" => &["w", "l", "count"],
        "npn13g2" => &["nx", "count"],
        "nmos_lv" | "pmos_lv" => &["w", "l", "fingers"],
        other => {
            return Err(field_error(
                &name,
                "kind",
                format!("unknown device kind {other} (rppd, rsil, rhigh, cap_cmim, npn13g2, nmos_lv, pmos_lv)"),
            ))
        }
    };
    for key in t.keys() {
        if !["name", "kind", "nets", "pinned"].contains(&key.as_str()) && !fields.contains(&key.as_str()) {
            return Err(field_error(&name, key, format!("not a field of {kind_name}")));
        }
    }

    let kind = match kind_name {
        "rppd" => Kind::Rppd {
            w: size(t, &name, "w", &RPPD_W)?,
            l: size(t, &name, "l", &RPPD_L)?,
            segments: count(t, &name, "segments", 1, 64)?,
        },
        "rsil" => Kind::Rsil {
            w: size(t, &name, "w", &RSIL_W)?,
            l: size(t, &name, "l", &RSIL_L)?,
            segments: count(t, &name, "segments", 1, 64)?,
        },
        "rhigh" => {
            let bends = count(t, &name, "bends", 1, RHIGH_BENDS_MAX)?;
            if bends % 2 == 0 {
                return Err(field_error(&name, "bends", format!("{bends} is even; an odd count keeps both heads on one side")));
            }
            Kind::Rhigh { w: size(t, &name, "w", &RHIGH_W)?, l: size(t, &name, "l", &RHIGH_L)?, bends }
        }
        "cap_cmim" => {
            let w = size(t, &name, "w", &CMIM_SIDE)?;
            let l = size(t, &name, "l", &CMIM_SIDE)?;
            let area = (w as f64 / 1000.0) * (l as f64 / 1000.0);
            if area > CMIM_MAX_AREA_UM2 {
                return Err(field_error(
                    &name,
                    "w",
                    format!("plate of {area:.0} um2 exceeds the kit's {CMIM_MAX_AREA_UM2} um2 (MIM.g)"),
                ));
            }
            Kind::CapCmim { w, l, count: count(t, &name, "count", 1, 64)? }
        }
        "npn13g2" => Kind::Npn13g2 {
            nx: count(t, &name, "nx", 1, NPN_NX_MAX)?,
            count: count(t, &name, "count", 1, 32)?,
        },
        "nmos_lv" => Kind::NmosLv {
            w: size(t, &name, "w", &NMOS_LV_W)?,
            l: size(t, &name, "l", &NMOS_LV_L)?,
            fingers: count(t, &name, "fingers", 1, 64)?,
        },
        _ => Kind::PmosLv {
            w: size(t, &name, "w", &NMOS_LV_W)?,
            l: size(t, &name, "l", &NMOS_LV_L)?,
            fingers: count(t, &name, "fingers", 1, 64)?,
        },
    };

    let terminals = kind.terminals();
    let net_table = t
        .get("nets")
        .and_then(Value::as_table)
        .ok_or_else(|| field_error(&name, "nets", "missing (a table of terminal = net)"))?;
    for key in net_table.keys() {
        if !terminals.contains(&key.as_str()) {
            return Err(field_error(&name, "nets", format!("{kind_name} has no terminal {key}")));
        }
    }
    let mut nets = Vec::new();
    for terminal in terminals {
        let net = net_table
            .get(*terminal)
            .and_then(Value::as_str)
            .ok_or_else(|| field_error(&name, "nets", format!("terminal {terminal} is not connected")))?;
        nets.push(net.to_owned());
    }

    let pinned = match t.get("pinned") {
        None => None,
        Some(Value::String(s)) if !s.trim().is_empty() => Some(s.clone()),
        Some(_) => return Err(field_error(&name, "pinned", "must be a non-empty reason")),
    };

    Ok(Device { name, kind, nets, pinned })
}

/// Reads a size in um and returns nm, refusing anything off the 5 nm grid or outside the kit's range.
fn size(t: &Table, device: &str, field: &str, range: &Range) -> Result<Nm, DesignError> {
    let value = t.get(field).ok_or_else(|| field_error(device, field, "missing"))?;
    let um = value
        .as_float()
        .or_else(|| value.as_integer().map(|i| i as f64))
        .ok_or_else(|| field_error(device, field, "must be a number in um"))?;
    let nm = um * 1000.0;
    let steps = (nm / GRID_NM as f64).round();
    if (nm - steps * GRID_NM as f64).abs() > 1e-6 {
        return Err(field_error(device, field, format!("{um} um is off the {GRID_NM} nm grid")));
    }
    let nm = steps as Nm * GRID_NM;
    if nm < range.min || nm > range.max {
        return Err(field_error(
            device,
            field,
            format!(
                "{um} um is outside the kit's range {} to {} um",
                range.min as f64 / 1000.0,
                range.max as f64 / 1000.0
            ),
        ));
    }
    Ok(nm)
}

fn count(t: &Table, device: &str, field: &str, min: u32, max: u32) -> Result<u32, DesignError> {
    let value = t.get(field).ok_or_else(|| field_error(device, field, "missing"))?;
    let n = value.as_integer().ok_or_else(|| field_error(device, field, "must be a whole number"))?;
    if n < min as i64 || n > max as i64 {
        return Err(field_error(device, field, format!("{n} is outside the allowed range {min} to {max}")));
    }
    Ok(n as u32)
}

// ---------------------------------------------------------------------------
// Connectivity
// ---------------------------------------------------------------------------

fn check_connectivity(design: &Design) -> Result<(), DesignError> {
    let mut seen = std::collections::BTreeSet::new();
    for device in &design.devices {
        if !seen.insert(device.name.as_str()) {
            return Err(DesignError::Device { device: device.name.clone(), message: "name used twice".into() });
        }
    }

    let mut uses: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for device in &design.devices {
        for net in &device.nets {
            uses.entry(net.as_str()).or_default().push(device.name.as_str());
        }
    }
    for (net, devices) in &uses {
        let is_port = design.ports.iter().any(|p| p == net) || *net == design.substrate;
        if devices.len() < 2 && !is_port {
            return Err(DesignError::Net {
                net: net.to_string(),
                message: format!("connects only to device {} and nothing else", devices[0]),
            });
        }
    }
    for port in &design.ports {
        if !uses.contains_key(port.as_str()) {
            return Err(DesignError::Net { net: port.clone(), message: "port connects to no device".into() });
        }
    }
    if !design.ports.contains(&design.substrate) {
        return Err(DesignError::Net { net: design.substrate.clone(), message: "substrate net is not a port".into() });
    }
    Ok(())
}
