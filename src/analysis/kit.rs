// ---------------------------------------------------------------------------
// kit.rs : passive device parameters from the kit's model files
// ---------------------------------------------------------------------------

use std::cell::RefCell;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::analysis::passives::{CapacitorRow, PassiveTable, ResistorRow, CAPACITOR_KINDS, RESISTOR_KINDS};

pub const MODELS: &str = "ihp-sg13g2/libs.tech/ngspice/models";
pub const R3_CMC_SOURCE: &str = "ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc.va";

const RES_CORNERS: &str = "cornerRES.lib";
const CAP_CORNERS: &str = "cornerCAP.lib";
const RES_MODELS: &str = "resistors_mod.lib";
const CAP_MODELS: &str = "capacitors_mod.lib";

pub const RES_SECTIONS: [&str; 3] = ["res_typ", "res_wcs", "res_bcs"];
pub const CAP_SECTIONS: [&str; 3] = ["cap_typ", "cap_wcs", "cap_bcs"];

// Drawn sizes in um at which the subcircuit expressions are evaluated. The
// table holds offsets and per-width terms, so every probe must give the same.
const PROBES: [(f64, f64); 3] = [(0.5, 500.0), (2.0, 27.0), (100.0, 0.5)];

// offsets are kept to a picometre, below which float noise of the um to m
// round trip would otherwise print as a value
const OFFSET_RESOLUTION_UM: f64 = 1e-6;

// r3_cmc parameters that change the zero-bias value but have no column in
// the table; a card that sets one away from its default is refused
const R3_UNMODELLED: [&str; 19] = [
    "nwxw", "wexw", "fdxwinf", "xlw", "rcw", "tc1l", "tc2l", "tc1w", "tc2w", "tc1wl", "tc2wl", "nsig_rsh", "nsig_w",
    "nsig_l", "sw_accpo", "sw_mman", "scale", "shrink", "trise",
];

// ngspice C model parameters; any other on the card is refused
const CAP_MODEL_PARAMETERS: [&str; 5] = ["cj", "cjsw", "tc1", "tc2", "tnom"];
const CAP_INSTANCE_PARAMETERS: [&str; 7] = ["w", "l", "scale", "m", "ic", "tc1", "tc2"];

// ---------------------------------------------------------------------------
// Model files
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
struct Line {
    number: usize,
    text: String,
}

impl Line {
    fn tokens(&self) -> Vec<&str> {
        self.text.split_whitespace().collect()
    }
}

/// A SPICE library with comments dropped, continuations joined and all text
/// in lower case.
struct ModelFile {
    path: PathBuf,
    lines: Vec<Line>,
}

fn strip_comment(line: &str) -> &str {
    let end = [line.find(';'), line.find(" $")].into_iter().flatten().min().unwrap_or(line.len());
    &line[..end]
}

impl ModelFile {
    fn read(path: &Path) -> Result<ModelFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
        Ok(ModelFile::parse(path, &text))
    }

    fn parse(path: &Path, text: &str) -> ModelFile {
        let mut lines: Vec<Line> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let trimmed = raw.trim();
            if trimmed.starts_with('*') {
                continue;
            }
            let body = strip_comment(trimmed).trim().to_ascii_lowercase();
            if body.is_empty() {
                continue;
            }
            match (body.strip_prefix('+'), lines.last_mut()) {
                (Some(rest), Some(last)) => {
                    last.text.push(' ');
                    last.text.push_str(rest.trim());
                }
                _ => lines.push(Line { number: index + 1, text: body }),
            }
        }
        ModelFile { path: path.to_path_buf(), lines }
    }

    fn name(&self) -> String {
        self.path.display().to_string()
    }

    fn block(&self, open: &str, name: &str, close: &str) -> Result<&[Line]> {
        let start = self
            .lines
            .iter()
            .position(|line| {
                let tokens = line.tokens();
                tokens.first() == Some(&open) && tokens.get(1) == Some(&name)
            })
            .ok_or_else(|| anyhow!("{}: no {open} {name}", self.name()))?;
        let length =
            self.lines[start + 1..].iter().position(|line| line.tokens().first() == Some(&close)).ok_or_else(|| {
                anyhow!("{}: {open} {name} of line {} is not closed", self.name(), self.lines[start].number)
            })?;
        Ok(&self.lines[start + 1..start + 1 + length])
    }

    fn section(&self, name: &str) -> Result<&[Line]> {
        self.block(".lib", name, ".endl")
    }

    fn subckt(&self, name: &str) -> Result<&[Line]> {
        self.block(".subckt", name, ".ends")
    }

    /// Lines outside every subcircuit and library section.
    fn top_level(&self) -> Vec<&Line> {
        let mut depth = 0;
        let mut out = Vec::new();
        for line in &self.lines {
            match line.tokens().first().copied() {
                Some(".subckt" | ".lib") => depth += 1,
                Some(".ends" | ".endl") => depth -= 1,
                _ if depth == 0 => out.push(line),
                _ => {}
            }
        }
        out
    }

    fn params<'a>(&self, lines: impl IntoIterator<Item = &'a Line>, place: &str) -> Definitions {
        let mut definitions = Definitions { place: format!("{} {place}", self.name()), entries: BTreeMap::new() };
        for line in lines {
            if line.tokens().first() == Some(&".param") {
                definitions.add(line);
            }
        }
        definitions
    }

    fn card(&self, line: &Line, place: String) -> Definitions {
        let mut definitions = Definitions { place, entries: BTreeMap::new() };
        definitions.add(line);
        definitions
    }

    /// `.model name kind` in the block or else at top level.
    fn model(&self, block: &[Line], name: &str, kind: &str) -> Result<Definitions> {
        let is_model = |line: &&Line| {
            let tokens = line.tokens();
            tokens.first() == Some(&".model") && tokens.get(1) == Some(&name)
        };
        let line = block
            .iter()
            .find(is_model)
            .or_else(|| self.top_level().into_iter().find(is_model))
            .ok_or_else(|| anyhow!("{}: no .model {name}", self.name()))?;
        let found = line.tokens().get(2).and_then(|kind| kind.split('(').next()).unwrap_or_default().to_string();
        if found != kind {
            bail!("{}: line {}: model {name} is {found}, {kind} was expected", self.name(), line.number);
        }
        Ok(self.card(line, format!("{} model {name}", self.name())))
    }

    fn require_include(&self, block: &[Line], file: &str, section: &str) -> Result<()> {
        let includes = block.iter().any(|line| {
            let tokens = line.tokens();
            tokens.first() == Some(&".include") && tokens.get(1).map(|t| t.trim_matches('"')) == Some(file)
        });
        if !includes {
            bail!("{}: section {section} does not include {file}", self.name());
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Assignments and expressions
// ---------------------------------------------------------------------------

fn is_name_byte(byte: u8) -> bool {
    byte.is_ascii_alphanumeric() || byte == b'_'
}

/// Splits `head name=expr name=expr ...` at each assignment. An expression
/// may hold spaces, comparisons and bracketed text.
fn assignments(text: &str) -> (String, Vec<(String, String)>) {
    let bytes = text.as_bytes();
    let mut marks = Vec::new();
    let mut depth = 0i32;
    for (index, &byte) in bytes.iter().enumerate() {
        match byte {
            b'{' => depth += 1,
            b'}' => depth -= 1,
            b'=' if depth == 0 => {
                let before = if index > 0 { bytes[index - 1] } else { b' ' };
                let after = bytes.get(index + 1).copied().unwrap_or(b' ');
                if matches!(before, b'<' | b'>' | b'!' | b'=') || after == b'=' {
                    continue;
                }
                let mut end = index;
                while end > 0 && bytes[end - 1] == b' ' {
                    end -= 1;
                }
                let mut start = end;
                while start > 0 && is_name_byte(bytes[start - 1]) {
                    start -= 1;
                }
                if start < end {
                    marks.push((start, end, index));
                }
            }
            _ => {}
        }
    }

    let head_end = marks.first().map_or(text.len(), |mark| mark.0);
    let mut pairs = Vec::new();
    for (k, &(start, end, equals)) in marks.iter().enumerate() {
        let stop = marks.get(k + 1).map_or(text.len(), |next| next.0);
        pairs.push((text[start..end].to_string(), text[equals + 1..stop].trim().to_string()));
    }
    (text[..head_end].trim().to_string(), pairs)
}

#[derive(Debug, Clone)]
struct Definition {
    expression: String,
    line: usize,
}

/// Named expressions of one place, such as a corner section or a model card.
#[derive(Debug, Clone)]
struct Definitions {
    place: String,
    entries: BTreeMap<String, Definition>,
}

impl Definitions {
    fn add(&mut self, line: &Line) {
        let text = line.text.trim_start_matches(".param");
        let (head, pairs) = assignments(text);

        // a .model card wraps its parameters in brackets
        let wrapped = head.ends_with('(') || head.split_whitespace().last().is_some_and(|t| t.starts_with('('));
        for (name, mut expression) in pairs {
            if wrapped && expression.ends_with(')') && expression.matches(')').count() > expression.matches('(').count()
            {
                expression.pop();
            }
            let expression = expression.trim().trim_start_matches('{').trim_end_matches('}').trim().to_string();
            self.entries.insert(name, Definition { expression, line: line.number });
        }
    }
}

/// Lazily evaluated names: overrides first, then each layer from the
/// innermost outwards.
struct Scope<'a> {
    layers: Vec<&'a Definitions>,
    overrides: BTreeMap<String, f64>,
    known: RefCell<BTreeMap<String, f64>>,
    active: RefCell<Vec<String>>,
}

impl<'a> Scope<'a> {
    fn new(layers: Vec<&'a Definitions>, overrides: &[(&str, f64)]) -> Scope<'a> {
        Scope {
            layers,
            overrides: overrides.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
            known: RefCell::new(BTreeMap::new()),
            active: RefCell::new(Vec::new()),
        }
    }

    fn value(&self, name: &str) -> Result<f64, String> {
        if let Some(value) = self.overrides.get(name) {
            return Ok(*value);
        }
        if let Some(value) = self.known.borrow().get(name) {
            return Ok(*value);
        }
        let (layer, definition) = self
            .layers
            .iter()
            .find_map(|layer| layer.entries.get(name).map(|definition| (layer, definition)))
            .ok_or_else(|| {
                let places: Vec<&str> = self.layers.iter().map(|layer| layer.place.as_str()).collect();
                format!("parameter {name} is defined in none of {}", places.join(", "))
            })?;
        if self.active.borrow().iter().any(|active| active == name) {
            return Err(format!("parameter {name} refers to itself"));
        }

        self.active.borrow_mut().push(name.to_string());
        let result = self.evaluate(&definition.expression);
        self.active.borrow_mut().pop();
        let value = result.map_err(|reason| {
            format!("{} line {}: parameter {name} = {}: {reason}", layer.place, definition.line, definition.expression)
        })?;
        self.known.borrow_mut().insert(name.to_string(), value);
        Ok(value)
    }

    fn evaluate(&self, expression: &str) -> Result<f64, String> {
        let mut parser = Expression { text: expression.as_bytes(), at: 0, scope: self };
        let value = parser.comparison()?;
        parser.skip_spaces();
        if parser.at != parser.text.len() {
            return Err(format!("'{}' is not a number", expression));
        }
        if !value.is_finite() {
            return Err(format!("'{expression}' is not finite"));
        }
        Ok(value)
    }

    /// A parameter of a card, evaluated in this scope.
    fn card_value(&self, card: &Definitions, name: &str) -> Result<Option<f64>> {
        let Some(definition) = card.entries.get(name) else {
            return Ok(None);
        };
        self.evaluate(&definition.expression).map(Some).map_err(|reason| {
            anyhow!("{} line {}: parameter {name} = {}: {reason}", card.place, definition.line, definition.expression)
        })
    }

    fn card_required(&self, card: &Definitions, name: &str) -> Result<f64> {
        self.card_value(card, name)?.ok_or_else(|| anyhow!("{}: parameter {name} is missing", card.place))
    }
}

/// Recursive-descent reader of SPICE parameter expressions.
struct Expression<'t, 's> {
    text: &'t [u8],
    at: usize,
    scope: &'s Scope<'s>,
}

impl Expression<'_, '_> {
    fn skip_spaces(&mut self) {
        while self.at < self.text.len() && self.text[self.at] == b' ' {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip_spaces();
        self.text.get(self.at).copied()
    }

    fn eat(&mut self, symbol: &str) -> bool {
        self.skip_spaces();
        if self.text[self.at..].starts_with(symbol.as_bytes()) {
            self.at += symbol.len();
            true
        } else {
            false
        }
    }

    fn comparison(&mut self) -> Result<f64, String> {
        let left = self.additive()?;
        for (symbol, test) in [
            (">=", (|a, b| a >= b) as fn(f64, f64) -> bool),
            ("<=", |a, b| a <= b),
            ("==", |a, b| a == b),
            ("!=", |a, b| a != b),
            (">", |a, b| a > b),
            ("<", |a, b| a < b),
        ] {
            if self.eat(symbol) {
                let right = self.additive()?;
                return Ok(if test(left, right) { 1.0 } else { 0.0 });
            }
        }
        Ok(left)
    }

    fn additive(&mut self) -> Result<f64, String> {
        let mut value = self.term()?;
        loop {
            match self.peek() {
                Some(b'+') => {
                    self.at += 1;
                    value += self.term()?;
                }
                Some(b'-') => {
                    self.at += 1;
                    value -= self.term()?;
                }
                _ => return Ok(value),
            }
        }
    }

    fn term(&mut self) -> Result<f64, String> {
        let mut value = self.unary()?;
        loop {
            match self.peek() {
                Some(b'*') => {
                    self.at += 1;
                    value *= self.unary()?;
                }
                Some(b'/') => {
                    self.at += 1;
                    value /= self.unary()?;
                }
                _ => return Ok(value),
            }
        }
    }

    fn unary(&mut self) -> Result<f64, String> {
        match self.peek() {
            Some(b'-') => {
                self.at += 1;
                Ok(-self.unary()?)
            }
            Some(b'+') => {
                self.at += 1;
                self.unary()
            }
            _ => self.primary(),
        }
    }

    fn primary(&mut self) -> Result<f64, String> {
        match self.peek() {
            Some(b'(') | Some(b'{') => {
                let close = if self.text[self.at] == b'(' { ")" } else { "}" };
                self.at += 1;
                let value = self.comparison()?;
                if !self.eat(close) {
                    return Err(format!("missing {close}"));
                }
                Ok(value)
            }
            Some(byte) if byte.is_ascii_digit() || byte == b'.' => self.number(),
            Some(byte) if byte.is_ascii_alphabetic() || byte == b'_' => {
                let start = self.at;
                while self.at < self.text.len() && is_name_byte(self.text[self.at]) {
                    self.at += 1;
                }
                let name = String::from_utf8_lossy(&self.text[start..self.at]).to_string();
                if self.peek() == Some(b'(') {
                    return Err(format!("function {name} is not supported"));
                }
                self.scope.value(&name)
            }
            Some(byte) => Err(format!("unexpected '{}'", byte as char)),
            None => Err("expression ends early".to_string()),
        }
    }

    /// A number with an optional exponent and SPICE scale suffix.
    fn number(&mut self) -> Result<f64, String> {
        let start = self.at;
        let digits = |text: &[u8], mut at: usize| {
            while at < text.len() && text[at].is_ascii_digit() {
                at += 1;
            }
            at
        };
        self.at = digits(self.text, self.at);
        if self.text.get(self.at) == Some(&b'.') {
            self.at = digits(self.text, self.at + 1);
        }
        if matches!(self.text.get(self.at), Some(b'e') | Some(b'E')) {
            let mut at = self.at + 1;
            if matches!(self.text.get(at), Some(b'+') | Some(b'-')) {
                at += 1;
            }
            if self.text.get(at).is_some_and(u8::is_ascii_digit) {
                self.at = digits(self.text, at);
            }
        }
        let mantissa = String::from_utf8_lossy(&self.text[start..self.at]).to_string();
        let value: f64 = mantissa.parse().map_err(|_| format!("'{mantissa}' is not a number"))?;

        let suffix_start = self.at;
        while self.at < self.text.len() && self.text[self.at].is_ascii_alphabetic() {
            self.at += 1;
        }
        let suffix = String::from_utf8_lossy(&self.text[suffix_start..self.at]).to_ascii_lowercase();
        let scale = crate::spice::scale(&suffix).ok_or_else(|| format!("'{mantissa}{suffix}' has an unknown scale suffix"))?;
        Ok(value * scale)
    }
}

// ---------------------------------------------------------------------------
// r3_cmc defaults
// ---------------------------------------------------------------------------

/// Parameter defaults from the parameter macros of the r3_cmc source, such
/// as `MPRcc( tnom , 27.0 , ...`.
struct ModelDefaults {
    path: PathBuf,
    values: BTreeMap<String, String>,
}

impl ModelDefaults {
    fn read(path: &Path) -> Result<ModelDefaults> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
        let mut values = BTreeMap::new();
        for line in text.lines() {
            let Some(rest) = line.trim().strip_prefix('`') else { continue };
            let Some((macro_name, arguments)) = rest.split_once('(') else { continue };
            if !(macro_name.starts_with("MP") || macro_name.starts_with("IP")) {
                continue;
            }
            let mut fields = arguments.split(',');
            if let (Some(name), Some(default)) = (fields.next(), fields.next()) {
                values.insert(name.trim().to_ascii_lowercase(), default.trim().to_string());
            }
        }
        if values.is_empty() {
            bail!("{}: no parameter declarations", path.display());
        }
        Ok(ModelDefaults { path: path.to_path_buf(), values })
    }

    fn get(&self, name: &str) -> Result<f64> {
        let text = self.values.get(name).ok_or_else(|| anyhow!("{}: no parameter {name}", self.path.display()))?;
        text.parse().map_err(|_| anyhow!("{}: parameter {name}: default {text} is not a number", self.path.display()))
    }
}

// ---------------------------------------------------------------------------
// Kit
// ---------------------------------------------------------------------------

struct KitFiles {
    corner_res: ModelFile,
    corner_cap: ModelFile,
    resistors: ModelFile,
    capacitors: ModelFile,
    r3_cmc: ModelDefaults,
}

impl KitFiles {
    fn read(pdk_root: &Path) -> Result<KitFiles> {
        let models = pdk_root.join(MODELS);
        Ok(KitFiles {
            corner_res: ModelFile::read(&models.join(RES_CORNERS))?,
            corner_cap: ModelFile::read(&models.join(CAP_CORNERS))?,
            resistors: ModelFile::read(&models.join(RES_MODELS))?,
            capacitors: ModelFile::read(&models.join(CAP_MODELS))?,
            r3_cmc: ModelDefaults::read(&pdk_root.join(R3_CMC_SOURCE))?,
        })
    }
}

/// The one value that every probe size must give.
fn constant(values: &[f64], quantity: &str, place: &str) -> Result<f64> {
    let first = values[0];
    for value in &values[1..] {
        if (value - first).abs() > 1e-9 * first.abs().max(value.abs()) {
            bail!("{place}: {quantity} changes with the drawn size ({first} and {value}), the table holds one value");
        }
    }
    Ok(first)
}

fn snap_offset(um: f64) -> f64 {
    (um / OFFSET_RESOLUTION_UM).round() * OFFSET_RESOLUTION_UM
}

/// Zero-bias r3_cmc parameters of one resistor subcircuit at one corner
/// section. At zero bias the body is rsh leff / weff: the depletion factor
/// (1 - df sqrt(dp)) divides into r0 and multiplies the body conductance
/// again, so dfinf and dp cancel. Each contacted end adds rc / c, where
/// the kit's rc scales with 1 / drawn width.
fn resistor_row(kit: &KitFiles, kind: &str, section: &str) -> Result<ResistorRow> {
    let corner_lines = kit.corner_res.section(section)?;
    kit.corner_res.require_include(corner_lines, &RES_MODELS.to_ascii_lowercase(), section)?;
    let corner = kit.corner_res.params(corner_lines, &format!("section {section}"));

    let body = kit.resistors.subckt(kind)?;
    let place = format!("{} subckt {kind}", kit.resistors.name());
    let locals = kit.resistors.params(body, &format!("subckt {kind}"));

    // the r3_cmc instance, the only N element of the subcircuit
    let elements: Vec<&Line> = body.iter().filter(|line| line.text.starts_with('n')).collect();
    let [element] = elements.as_slice() else {
        bail!("{place}: {} N elements, one r3_cmc instance was expected", elements.len());
    };
    let (head, _) = assignments(&element.text);
    let model_name = head.split_whitespace().last().unwrap_or_default().to_string();
    let instance = kit.resistors.card(element, format!("{place} line {}", element.number));
    let model = kit.resistors.model(body, &model_name, "r3_cmc")?;

    let mut samples: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for (w_um, l_um) in PROBES {
        let scope = Scope::new(vec![&locals, &corner], &[("w", w_um * 1e-6), ("l", l_um * 1e-6)]);
        let model_or_default = |name: &str| -> Result<f64> {
            match scope.card_value(&model, name)? {
                Some(value) => Ok(value),
                None => kit.r3_cmc.get(name),
            }
        };
        let instance_or_default = |name: &str| -> Result<f64> {
            match scope.card_value(&instance, name)? {
                Some(value) => Ok(value),
                None => kit.r3_cmc.get(name),
            }
        };

        for name in R3_UNMODELLED {
            for card in [&model, &instance] {
                if let Some(value) = scope.card_value(card, name)? {
                    let default = kit.r3_cmc.get(name).unwrap_or(f64::NAN);
                    if value != default {
                        bail!(
                            "{}: parameter {name} = {value} changes the value and has no column in the table",
                            card.place
                        );
                    }
                }
            }
        }
        if let Some(m) = scope.card_value(&instance, "m")? {
            if m != 1.0 {
                bail!("{}: parameter m = {m}, the table holds one segment per instance", instance.place);
            }
        }

        // geometry in um, as r3_cmc takes it
        let w_model = scope.card_required(&instance, "w")? * 1e6;
        let l_model = scope.card_required(&instance, "l")? * 1e6;
        let c1 = instance_or_default("c1")?;
        let c2 = instance_or_default("c2")?;
        let contacted = f64::from(u8::from(c1 > 0.0) + u8::from(c2 > 0.0));
        let weff = w_model + scope.card_required(&model, "xw")?;
        let leff = l_model + 0.5 * contacted * model_or_default("xl")?;

        let rc = scope.card_required(&model, "rc")?;
        let ends: f64 = [c1, c2].iter().filter(|c| **c > 0.0).map(|c| 1.0 / c).sum();

        let mut sample = |name: &'static str, value: f64| samples.entry(name).or_default().push(value);
        sample("rsh", scope.card_required(&model, "rsh")?);
        sample("dw", snap_offset(weff - w_um));
        sample("dl", snap_offset(leff - l_um));
        sample("rc", if rc > 0.0 { rc * w_um } else { 0.0 });
        sample("ends", if rc > 0.0 { ends } else { 0.0 });
        sample("tc1", scope.card_required(&model, "tc1")?);
        sample("tc2", scope.card_required(&model, "tc2")?);
        sample("tc1rc", scope.card_required(&model, "tc1rc")?);
        sample("tc2rc", model_or_default("tc2rc")?);
        sample("tnom", model_or_default("tnom")?);
        sample("tmin", model_or_default("tmin")?);
        sample("tmax", model_or_default("tmax")?);
    }

    let value = |name: &str| constant(&samples[name], name, &place);
    Ok(ResistorRow {
        kind: kind.to_string(),
        section: section.to_string(),
        rsh_ohm: value("rsh")?,
        dw_um: value("dw")?,
        dl_um: value("dl")?,
        rc_ohm_um: value("rc")?,
        ends: value("ends")?,
        tc1: value("tc1")?,
        tc2: value("tc2")?,
        tc1rc: value("tc1rc")?,
        tc2rc: value("tc2rc")?,
        tnom_c: value("tnom")?,
        tmin_c: value("tmin")?,
        tmax_c: value("tmax")?,
    })
}

/// Lines of a subcircuit that its .if, .elseif and .else conditions select.
fn active_lines<'a>(body: &'a [Line], scope: &Scope, place: &str) -> Result<Vec<&'a Line>> {
    // each open .if holds (taking now, some branch already taken)
    let mut stack: Vec<(bool, bool)> = Vec::new();
    let mut out = Vec::new();
    for line in body {
        let keyword = line.tokens().first().copied().unwrap_or_default();
        let enclosing = stack.iter().all(|(taking, _)| *taking);
        let outer = stack.len().saturating_sub(1);
        let parent = stack[..outer].iter().all(|(taking, _)| *taking);
        let condition = || -> Result<bool> {
            let text = line.text[keyword.len()..].trim();
            scope
                .evaluate(text)
                .map(|value| value != 0.0)
                .map_err(|reason| anyhow!("{place} line {}: condition {text}: {reason}", line.number))
        };
        match keyword {
            ".if" => {
                let taking = enclosing && condition()?;
                stack.push((taking, taking));
            }
            ".elseif" | ".else" => {
                let (_, taken) =
                    *stack.last().ok_or_else(|| anyhow!("{place} line {}: {keyword} without .if", line.number))?;
                let taking = parent && !taken && (keyword == ".else" || condition()?);
                *stack.last_mut().expect("open .if") = (taking, taken || taking);
            }
            ".endif" => {
                stack.pop().ok_or_else(|| anyhow!("{place} line {}: .endif without .if", line.number))?;
            }
            _ if enclosing => out.push(line),
            _ => {}
        }
    }
    if !stack.is_empty() {
        bail!("{place}: .if is not closed");
    }
    Ok(out)
}

/// Plate capacitance of cap_cmim at one corner section, from the ngspice C
/// model: C = scale (cj w l + 2 cjsw (w + l)) (1 + tc1 dT + tc2 dT^2) with
/// w and l in the units the subcircuit hands to the instance.
fn capacitor_row(kit: &KitFiles, kind: &str, section: &str) -> Result<CapacitorRow> {
    let corner_lines = kit.corner_cap.section(section)?;
    kit.corner_cap.require_include(corner_lines, &CAP_MODELS.to_ascii_lowercase(), section)?;
    let corner = kit.corner_cap.params(corner_lines, &format!("section {section}"));

    let body = kit.capacitors.subckt(kind)?;
    let place = format!("{} subckt {kind}", kit.capacitors.name());
    let unconditional: Vec<&Line> = {
        let mut depth = 0;
        body.iter()
            .filter(|line| {
                match line.tokens().first().copied() {
                    Some(".if") => depth += 1,
                    Some(".endif") => depth -= 1,
                    _ => {}
                }
                depth == 0
            })
            .collect()
    };
    let locals = kit.capacitors.params(unconditional, &format!("subckt {kind}"));

    let mut samples: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for (w_um, l_um) in PROBES {
        let scope = Scope::new(vec![&locals, &corner], &[("w", w_um * 1e-6), ("l", l_um * 1e-6)]);

        // the series resistor of the subcircuit leaves the capacitance alone
        let active = active_lines(body, &scope, &place)?;
        let elements: Vec<&&Line> = active.iter().filter(|line| line.text.starts_with('c')).collect();
        let [element] = elements.as_slice() else {
            bail!("{place}: {} capacitors in the selected branch, one was expected", elements.len());
        };
        let (head, _) = assignments(&element.text);
        let head: Vec<&str> = head.split_whitespace().collect();
        let [_, _, _, model_name] = head.as_slice() else {
            bail!("{place} line {}: capacitor without a model", element.number);
        };
        let instance = kit.capacitors.card(element, format!("{place} line {}", element.number));
        let model = kit.capacitors.model(body, model_name, "c")?;

        for name in model.entries.keys() {
            if !CAP_MODEL_PARAMETERS.contains(&name.as_str()) {
                bail!("{}: parameter {name} has no column in the table", model.place);
            }
        }
        for name in instance.entries.keys() {
            if !CAP_INSTANCE_PARAMETERS.contains(&name.as_str()) {
                bail!("{}: parameter {name} has no column in the table", instance.place);
            }
        }
        if let Some(m) = scope.card_value(&instance, "m")? {
            if m != 1.0 {
                bail!("{}: parameter m = {m}, the table holds one plate per instance", instance.place);
            }
        }

        // instance units per metre of drawn size
        let w_units = scope.card_required(&instance, "w")? / (w_um * 1e-6);
        let l_units = scope.card_required(&instance, "l")? / (l_um * 1e-6);
        constant(&[w_units, l_units], "the scale of w against l", &place)?;
        let scale = scope.card_value(&instance, "scale")?.unwrap_or(1.0);
        let unit_um = w_units * 1e-6;

        let mut sample = |name: &'static str, value: f64| samples.entry(name).or_default().push(value);
        sample("ca", scale * scope.card_required(&model, "cj")? * unit_um * unit_um);
        sample("cp", scale * scope.card_required(&model, "cjsw")? * unit_um);
        let tc1 = scope.card_value(&instance, "tc1")?;
        let tc2 = scope.card_value(&instance, "tc2")?;
        sample("tc1", tc1.map_or_else(|| scope.card_required(&model, "tc1"), Ok)?);
        sample("tc2", tc2.map_or_else(|| scope.card_required(&model, "tc2"), Ok)?);
        sample("tnom", scope.card_required(&model, "tnom")?);
    }

    let value = |name: &str| constant(&samples[name], name, &place);
    Ok(CapacitorRow {
        kind: kind.to_string(),
        section: section.to_string(),
        ca_f_um2: value("ca")?,
        cp_f_um: value("cp")?,
        tc1: value("tc1")?,
        tc2: value("tc2")?,
        tnom_c: value("tnom")?,
    })
}

/// Every resistor and capacitor row of the kit under pdk_root.
pub fn read(pdk_root: &Path) -> Result<(Vec<ResistorRow>, Vec<CapacitorRow>)> {
    let kit = KitFiles::read(pdk_root)?;
    let mut resistors = Vec::new();
    for kind in RESISTOR_KINDS {
        for section in RES_SECTIONS {
            resistors.push(resistor_row(&kit, kind, section)?);
        }
    }
    let mut capacitors = Vec::new();
    for kind in CAPACITOR_KINDS {
        for section in CAP_SECTIONS {
            capacitors.push(capacitor_row(&kit, kind, section)?);
        }
    }
    Ok((resistors, capacitors))
}

/// Text of tables/passives.csv from the kit's model files.
pub fn passives_table(pdk_root: &Path) -> Result<String> {
    let (resistors, capacitors) = read(pdk_root)?;
    Ok(PassiveTable::text(&resistors, &capacitors))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn value(expression: &str, names: &[(&str, f64)]) -> Result<f64, String> {
        Scope::new(Vec::new(), names).evaluate(expression)
    }

    #[test]
    fn expressions() {
        assert_eq!(value("w+0.006e-6", &[("w", 2e-6)]).unwrap(), 2e-6 + 0.006e-6);
        let leff =
            value("(b+1)*l+(2/kappa*weff+ps)*b", &[("b", 1.0), ("l", 2.0), ("kappa", 2.0), ("weff", 3.0), ("ps", 0.5)]);
        assert_eq!(leff.unwrap(), 4.0 + 3.5);
        assert_eq!(
            value("rzspec/w-(postsim>0)*rqrc/w", &[("rzspec", 4.0), ("w", 2.0), ("postsim", 0.0), ("rqrc", 1.0)])
                .unwrap(),
            2.0
        );
        assert_eq!(
            value("rzspec/w-(postsim>0)*rqrc/w", &[("rzspec", 4.0), ("w", 2.0), ("postsim", 1.0), ("rqrc", 1.0)])
                .unwrap(),
            1.5
        );
        assert_eq!(value("0.9*1.5E-15", &[]).unwrap(), 0.9 * 1.5e-15);
        assert_eq!(value("55m", &[]).unwrap(), 55e-3);
        assert_eq!(value("7u", &[]).unwrap(), 7e-6);
        assert_eq!(value("2meg", &[]).unwrap(), 2e6);
        assert_eq!(value("-2*-3", &[]).unwrap(), 6.0);
        assert_eq!(value("1e10>1e9", &[]).unwrap(), 1.0);
        assert_eq!(value("{1e9>=1e10}", &[]).unwrap(), 0.0);
    }

    #[test]
    fn garbled_expressions_fail() {
        assert!(value("26o.0", &[]).unwrap_err().contains("suffix"));
        assert!(value("260 1", &[]).unwrap_err().contains("not a number"));
        assert!(value("(260", &[]).unwrap_err().contains("missing )"));
        assert!(value("1/0", &[]).unwrap_err().contains("not finite"));
        assert!(value("sqrt(4)", &[]).unwrap_err().contains("sqrt"));
        assert!(value("abc", &[]).unwrap_err().contains("abc"));
    }

    #[test]
    fn assignments_split_at_names() {
        let (head, pairs) = assignments("nr1 1 bn 2 dt res_rppd l=leff w=weff m=m a1=a");
        assert_eq!(head, "nr1 1 bn 2 dt res_rppd");
        assert_eq!(pairs[0], ("l".to_string(), "leff".to_string()));
        assert_eq!(pairs.len(), 4);

        let (_, pairs) = assignments(" rsh_rppd  = 260.0");
        assert_eq!(pairs, vec![("rsh_rppd".to_string(), "260.0".to_string())]);

        let (_, pairs) = assignments(" a = { b * (c + d) } e=(f>=1)*2 g=h==1");
        assert_eq!(pairs[0].1, "{ b * (c + d) }");
        assert_eq!(pairs[1], ("e".to_string(), "(f>=1)*2".to_string()));
        assert_eq!(pairs[2], ("g".to_string(), "h==1".to_string()));
    }

    #[test]
    fn model_card_in_brackets() {
        let file = ModelFile::parse(Path::new("card.lib"), ".model core C (TC1=3.6E-6 TNOM=27 CJ=area)\n");
        let card = file.model(&[], "core", "c").unwrap();
        assert_eq!(card.entries["tc1"].expression, "3.6e-6");
        assert_eq!(card.entries["cj"].expression, "area");
        assert!(card.entries.contains_key("tnom"));
    }

    #[test]
    fn continuations_and_comments() {
        let text = "* title\n.param a=1\n+b=2 ; note\n\n.param c = 3 $ note\n";
        let file = ModelFile::parse(Path::new("x.lib"), text);
        assert_eq!(file.lines.len(), 2);
        assert_eq!(file.lines[0].text, ".param a=1 b=2");
        assert_eq!(file.lines[0].number, 2);
        assert_eq!(file.lines[1].text, ".param c = 3");
    }

    #[test]
    fn self_reference_fails() {
        let file = ModelFile::parse(Path::new("loop.lib"), ".param a=b+1\n.param b=a\n");
        let definitions = file.params(&file.lines, "top");
        let scope = Scope::new(vec![&definitions], &[]);
        assert!(scope.value("a").unwrap_err().contains("refers to itself"));
    }

    #[test]
    fn branches() {
        let text =
            ".subckt s a b\n.if (x>1)\nc1 a b one\n.elseif (x>0)\nc2 a b two\n.else\nc3 a b three\n.endif\n.ends s\n";
        let file = ModelFile::parse(Path::new("branch.lib"), text);
        let body = file.subckt("s").unwrap();
        for (x, expected) in [(2.0, "c1"), (0.5, "c2"), (-1.0, "c3")] {
            let scope = Scope::new(Vec::new(), &[("x", x)]);
            let active = active_lines(body, &scope, "s").unwrap();
            assert_eq!(active.len(), 1);
            assert!(active[0].text.starts_with(expected), "x = {x}");
        }

        let nested = ".subckt n a b\n.if (x>1)\n.if (y>0)\nc1 a b one\n.else\nc2 a b two\n.endif\n.else\nc3 a b three\n.endif\n.ends n\n";
        let file = ModelFile::parse(Path::new("nested.lib"), nested);
        let body = file.subckt("n").unwrap();
        for (x, y, expected) in [(2.0, 1.0, "c1"), (2.0, -1.0, "c2"), (0.0, 1.0, "c3"), (0.0, -1.0, "c3")] {
            let scope = Scope::new(Vec::new(), &[("x", x), ("y", y)]);
            let active = active_lines(body, &scope, "n").unwrap();
            assert_eq!(active.len(), 1, "x = {x}, y = {y}");
            assert!(active[0].text.starts_with(expected), "x = {x}, y = {y}");
        }

        let open = ModelFile::parse(Path::new("open.lib"), ".subckt o a b\n.if (1)\nc1 a b one\n.ends o\n");
        let scope = Scope::new(Vec::new(), &[]);
        assert!(active_lines(open.subckt("o").unwrap(), &scope, "o").unwrap_err().to_string().contains("not closed"));
    }
}
