// ---------------------------------------------------------------------------
// geometry.rs : layers, rectangles, cells and GDS libraries
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans,
    GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use thiserror::Error;

// ---------------------------------------------------------------------------
// Units and errors
// ---------------------------------------------------------------------------

/// Database unit in metres. Every coordinate is an integer count of these.
pub const DBU_METRES: f64 = 1e-9;
pub const NM_PER_UM: i32 = 1000;
pub const GRID: i32 = 5;

#[derive(Debug, Error)]
pub enum GeometryError {
    #[error("{what} {value} nm is off the {GRID} nm grid")]
    OffGrid { what: String, value: i64 },

    #[error("{0} um is not a whole number of nanometres")]
    NotWhole(f64),

    #[error("rectangle ({0}, {1}) to ({2}, {3}) has no area")]
    Empty(i32, i32, i32, i32),

    #[error("cell {0} is defined twice with different contents")]
    Duplicate(String),

    #[error("cell {0} has no shapes to place")]
    Hollow(String),

    #[error("{path}: {message}")]
    Gds { path: String, message: String },
}

pub type Result<T> = std::result::Result<T, GeometryError>;

pub fn on_grid(what: &str, value: i32) -> Result<i32> {
    if value % GRID != 0 {
        return Err(GeometryError::OffGrid { what: what.to_string(), value: value as i64 });
    }
    Ok(value)
}

/// Microns to database units. A value that is no whole number of
/// nanometres, or that is off the grid, is refused.
pub fn um(value: f64) -> Result<i32> {
    let scaled = value * NM_PER_UM as f64;
    let whole = scaled.round();
    if !scaled.is_finite() || (scaled - whole).abs() > 1e-6 || whole.abs() > i32::MAX as f64 {
        return Err(GeometryError::NotWhole(value));
    }
    on_grid("length", whole as i32)
}

/// Largest grid multiple that does not exceed the value.
pub fn grid_floor(value: i32) -> i32 {
    value.div_euclid(GRID) * GRID
}

// ---------------------------------------------------------------------------
// Layers
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;

impl Layer {
    pub const fn new(name: &'static str, number: i16, datatype: i16) -> Layer {
        Layer { name, number, datatype }
    }

    /// Pin shape of the same layer (datatype 2).
    pub const fn pin(self) -> Layer {
        Layer { datatype: PIN_DATATYPE, ..self }
    }

    /// Label text of the same layer (datatype 25), the one LVS reads.
    pub const fn text(self) -> Layer {
        Layer { datatype: TEXT_DATATYPE, ..self }
    }

    pub fn same_number(self, number: i16, datatype: i16) -> bool {
        self.number == number && self.datatype == datatype
    }
}

pub mod layers {
    use super::Layer;

    pub const ACTIV: Layer      = Layer::new("Activ", 1, 0);
    pub const GATPOLY: Layer    = Layer::new("GatPoly", 5, 0);
    pub const CONT: Layer       = Layer::new("Cont", 6, 0);
    pub const NSD: Layer        = Layer::new("nSD", 7, 0);
    pub const METAL1: Layer     = Layer::new("Metal1", 8, 0);
    pub const METAL2: Layer     = Layer::new("Metal2", 10, 0);
    pub const PSD: Layer        = Layer::new("pSD", 14, 0);
    pub const VIA1: Layer       = Layer::new("Via1", 19, 0);
    pub const RES: Layer        = Layer::new("RES", 24, 0);
    pub const SALBLOCK: Layer   = Layer::new("SalBlock", 28, 0);
    pub const VIA2: Layer       = Layer::new("Via2", 29, 0);
    pub const METAL3: Layer     = Layer::new("Metal3", 30, 0);
    pub const NWELL: Layer      = Layer::new("NWell", 31, 0);
    pub const MIM: Layer        = Layer::new("MIM", 36, 0);
    pub const SUBSTRATE: Layer  = Layer::new("Substrate", 40, 0);
    pub const VIA3: Layer       = Layer::new("Via3", 49, 0);
    pub const METAL4: Layer     = Layer::new("Metal4", 50, 0);
    pub const TEXT: Layer       = Layer::new("TEXT", 63, 0);
    pub const VIA4: Layer       = Layer::new("Via4", 66, 0);
    pub const METAL5: Layer     = Layer::new("Metal5", 67, 0);
    pub const EXTBLOCK: Layer   = Layer::new("EXTBlock", 111, 0);
    pub const TOPVIA1: Layer    = Layer::new("TopVia1", 125, 0);
    pub const TOPMETAL1: Layer  = Layer::new("TopMetal1", 126, 0);
    pub const POLYRES: Layer    = Layer::new("PolyRes", 128, 0);
    pub const VMIM: Layer       = Layer::new("Vmim", 129, 0);
    pub const TOPVIA2: Layer    = Layer::new("TopVia2", 133, 0);
    pub const TOPMETAL2: Layer  = Layer::new("TopMetal2", 134, 0);

    pub const ALL: [Layer; 27] = [
        ACTIV, GATPOLY, CONT, NSD, METAL1, METAL2, PSD, VIA1, RES, SALBLOCK, VIA2, METAL3,
        NWELL, MIM, SUBSTRATE, VIA3, METAL4, TEXT, VIA4, METAL5, EXTBLOCK, TOPVIA1,
        TOPMETAL1, POLYRES, VMIM, TOPVIA2, TOPMETAL2,
    ];

    /// The drawn layer with this GDS number and datatype, or one of its pin
    /// and text datatypes.
    pub fn find(number: i16, datatype: i16) -> Option<Layer> {
        let base = ALL.iter().copied().find(|layer| layer.number == number)?;
        match datatype {
            0 => Some(base),
            super::PIN_DATATYPE => Some(base.pin()),
            super::TEXT_DATATYPE => Some(base.text()),
            _ => None,
        }
    }
}

/// Routing levels from Metal1 to TopMetal2, in stack order.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Metal {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Metal5,
    TopMetal1,
    TopMetal2,
}

impl Metal {
    pub const STACK: [Metal; 7] = [
        Metal::Metal1, Metal::Metal2, Metal::Metal3, Metal::Metal4, Metal::Metal5,
        Metal::TopMetal1, Metal::TopMetal2,
    ];

    pub fn layer(self) -> Layer {
        match self {
            Metal::Metal1    => layers::METAL1,
            Metal::Metal2    => layers::METAL2,
            Metal::Metal3    => layers::METAL3,
            Metal::Metal4    => layers::METAL4,
            Metal::Metal5    => layers::METAL5,
            Metal::TopMetal1 => layers::TOPMETAL1,
            Metal::TopMetal2 => layers::TOPMETAL2,
        }
    }

    /// The cut between this level and the next one up.
    pub fn via_above(self) -> Option<Layer> {
        match self {
            Metal::Metal1    => Some(layers::VIA1),
            Metal::Metal2    => Some(layers::VIA2),
            Metal::Metal3    => Some(layers::VIA3),
            Metal::Metal4    => Some(layers::VIA4),
            Metal::Metal5    => Some(layers::TOPVIA1),
            Metal::TopMetal1 => Some(layers::TOPVIA2),
            Metal::TopMetal2 => None,
        }
    }

    pub fn above(self) -> Option<Metal> {
        let index = Metal::STACK.iter().position(|metal| *metal == self)?;
        Metal::STACK.get(index + 1).copied()
    }

    pub fn of_layer(layer: Layer) -> Option<Metal> {
        Metal::STACK.iter().copied().find(|metal| metal.layer().number == layer.number)
    }
}

// ---------------------------------------------------------------------------
// Points, rectangles and transforms
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: i32,
    pub y: i32,
}

impl Point {
    pub fn new(x: i32, y: i32) -> Result<Point> {
        Ok(Point { x: on_grid("x", x)?, y: on_grid("y", y)? })
    }

    pub const ORIGIN: Point = Point { x: 0, y: 0 };
}

/// Axis-aligned rectangle with its corners on the grid and a non-zero area.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    left: i32,
    bottom: i32,
    right: i32,
    top: i32,
}

impl Rect {
    /// Corners in either order.
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Result<Rect> {
        for value in [x0, x1] {
            on_grid("x", value)?;
        }
        for value in [y0, y1] {
            on_grid("y", value)?;
        }
        Rect::unchecked(x0, y0, x1, y1)
    }

    pub fn um(x0: f64, y0: f64, x1: f64, y1: f64) -> Result<Rect> {
        Rect::new(um(x0)?, um(y0)?, um(x1)?, um(y1)?)
    }

    pub fn sized(left: i32, bottom: i32, width: i32, height: i32) -> Result<Rect> {
        Rect::new(left, bottom, left + width, bottom + height)
    }

    fn unchecked(x0: i32, y0: i32, x1: i32, y1: i32) -> Result<Rect> {
        if x0 == x1 || y0 == y1 {
            return Err(GeometryError::Empty(x0, y0, x1, y1));
        }
        Ok(Rect { left: x0.min(x1), bottom: y0.min(y1), right: x0.max(x1), top: y0.max(y1) })
    }

    pub fn left(&self) -> i32 { self.left }
    pub fn bottom(&self) -> i32 { self.bottom }
    pub fn right(&self) -> i32 { self.right }
    pub fn top(&self) -> i32 { self.top }
    pub fn width(&self) -> i32 { self.right - self.left }
    pub fn height(&self) -> i32 { self.top - self.bottom }
    pub fn area(&self) -> i64 { self.width() as i64 * self.height() as i64 }
    pub fn lower_left(&self) -> Point { Point { x: self.left, y: self.bottom } }

    /// The grid point at or just below and left of the centre.
    pub fn centre(&self) -> Point {
        Point {
            x: self.left + grid_floor(self.width() / 2),
            y: self.bottom + grid_floor(self.height() / 2),
        }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            left: self.left.min(other.left),
            bottom: self.bottom.min(other.bottom),
            right: self.right.max(other.right),
            top: self.top.max(other.top),
        }
    }

    pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |found, rect| match found {
            None => Some(*rect),
            Some(found) => Some(found.union(rect)),
        })
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let left = self.left.max(other.left);
        let bottom = self.bottom.max(other.bottom);
        let right = self.right.min(other.right);
        let top = self.top.min(other.top);
        (left < right && bottom < top).then_some(Rect { left, bottom, right, top })
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.intersection(other).is_some()
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.left <= other.left && self.bottom <= other.bottom
            && self.right >= other.right && self.top >= other.top
    }

    pub fn contains_point(&self, x: i32, y: i32) -> bool {
        self.left <= x && x <= self.right && self.bottom <= y && y <= self.top
    }

    pub fn translated(&self, dx: i32, dy: i32) -> Result<Rect> {
        Rect::new(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)
    }

    /// Grows every side by the margin; a negative margin shrinks it.
    pub fn grown(&self, margin: i32) -> Result<Rect> {
        self.grown_by(margin, margin)
    }

    pub fn grown_by(&self, dx: i32, dy: i32) -> Result<Rect> {
        if self.width() + 2 * dx <= 0 || self.height() + 2 * dy <= 0 {
            return Err(GeometryError::Empty(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy));
        }
        Rect::new(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)
    }

    pub fn transformed(&self, transform: &Transform) -> Rect {
        let a = transform.apply(Point { x: self.left, y: self.bottom });
        let b = transform.apply(Point { x: self.right, y: self.top });
        Rect { left: a.x.min(b.x), bottom: a.y.min(b.y), right: a.x.max(b.x), top: a.y.max(b.y) }
    }
}

/// The eight Manhattan orientations. Mirrored ones reflect about the x axis
/// first and then rotate counter-clockwise, as GDS does.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    MX,
    MXR90,
    MY,
    MYR90,
}

impl Orientation {
    fn parts(self) -> (bool, i32) {
        match self {
            Orientation::R0    => (false, 0),
            Orientation::R90   => (false, 90),
            Orientation::R180  => (false, 180),
            Orientation::R270  => (false, 270),
            Orientation::MX    => (true, 0),
            Orientation::MXR90 => (true, 90),
            Orientation::MY    => (true, 180),
            Orientation::MYR90 => (true, 270),
        }
    }

    fn from_parts(reflected: bool, angle: i32) -> Option<Orientation> {
        let found = [
            Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270,
            Orientation::MX, Orientation::MXR90, Orientation::MY, Orientation::MYR90,
        ];
        found.into_iter().find(|one| one.parts() == (reflected, angle.rem_euclid(360)))
    }

    pub fn apply(self, point: Point) -> Point {
        let (reflected, angle) = self.parts();
        let (x, y) = (point.x, if reflected { -point.y } else { point.y });
        let (x, y) = match angle {
            90  => (-y, x),
            180 => (-x, -y),
            270 => (y, -x),
            _   => (x, y),
        };
        Point { x, y }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub struct Transform {
    pub offset: Point,
    pub orientation: Orientation,
}

impl Transform {
    pub fn new(offset: Point, orientation: Orientation) -> Transform {
        Transform { offset, orientation }
    }

    pub fn translation(dx: i32, dy: i32) -> Result<Transform> {
        Ok(Transform { offset: Point::new(dx, dy)?, orientation: Orientation::R0 })
    }

    pub fn apply(&self, point: Point) -> Point {
        let turned = self.orientation.apply(point);
        Point { x: turned.x + self.offset.x, y: turned.y + self.offset.y }
    }

    /// This transform applied after the inner one.
    pub fn after(&self, inner: &Transform) -> Transform {
        let origin = self.apply(inner.offset);
        let probe = self.orientation.apply(inner.orientation.apply(Point { x: 1, y: 2 }));
        let orientation = [
            Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270,
            Orientation::MX, Orientation::MXR90, Orientation::MY, Orientation::MYR90,
        ]
        .into_iter()
        .find(|one| one.apply(Point { x: 1, y: 2 }) == probe)
        .unwrap_or_default();
        Transform { offset: origin, orientation }
    }
}

// ---------------------------------------------------------------------------
// Relative placement
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Right,
    Left,
    Above,
    Below,
}

/// Alignment along the shared side: lower or left edges (Start), centres,
/// or upper or right edges (End).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Align {
    Start,
    Centre,
    End,
}

/// The translation that puts `moving` beside `anchor` with `gap` between
/// their boxes. Centring fails when it would leave the grid.
pub fn beside(anchor: &Rect, moving: &Rect, side: Side, gap: i32, align: Align) -> Result<Point> {
    on_grid("gap", gap)?;
    let across = |low: i32, high: i32, moving_low: i32, moving_high: i32| -> Result<i32> {
        match align {
            Align::Start  => Ok(low - moving_low),
            Align::End    => Ok(high - moving_high),
            Align::Centre => {
                let twice = (low + high) - (moving_low + moving_high);
                if twice % (2 * GRID) != 0 {
                    return Err(GeometryError::OffGrid { what: "centred offset".into(), value: twice as i64 / 2 });
                }
                Ok(twice / 2)
            }
        }
    };
    let (dx, dy) = match side {
        Side::Right => (anchor.right + gap - moving.left, across(anchor.bottom, anchor.top, moving.bottom, moving.top)?),
        Side::Left  => (anchor.left - gap - moving.right, across(anchor.bottom, anchor.top, moving.bottom, moving.top)?),
        Side::Above => (across(anchor.left, anchor.right, moving.left, moving.right)?, anchor.top + gap - moving.bottom),
        Side::Below => (across(anchor.left, anchor.right, moving.left, moving.right)?, anchor.bottom - gap - moving.top),
    };
    Point::new(dx, dy)
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
    /// The child's box in this cell's coordinates.
    pub outline: Rect,
}

/// A named connection point: a rectangle on a metal layer.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminal {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

impl Terminal {
    pub fn new(name: &str, layer: Layer, rect: Rect) -> Terminal {
        Terminal { name: name.to_string(), layer, rect }
    }

    pub fn placed(&self, transform: &Transform) -> Terminal {
        Terminal { rect: self.rect.transformed(transform), ..self.clone() }
    }
}

/// Anything that can be placed: a drawn cell or an embedded structure.
pub trait Outline {
    fn name(&self) -> &str;
    fn outline(&self) -> Option<Rect>;
}

#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) -> Rect {
        self.shapes.push(Shape { layer, rect });
        rect
    }

    pub fn label(&mut self, layer: Layer, text: &str, at: Point) {
        self.labels.push(Label { layer, text: text.to_string(), at });
    }

    /// Metal, its pin shape and its LVS label, for a port of the top cell.
    pub fn pin(&mut self, metal: Layer, rect: Rect, name: &str) -> Terminal {
        self.add(metal, rect);
        self.add(metal.pin(), rect);
        self.label(metal.text(), name, rect.centre());
        Terminal::new(name, metal, rect)
    }

    /// Places a child and returns its box here.
    pub fn place(&mut self, child: &dyn Outline, transform: Transform) -> Result<Rect> {
        let outline = child.outline().ok_or_else(|| GeometryError::Hollow(child.name().to_string()))?;
        let placed = outline.transformed(&transform);
        self.instances.push(Instance { cell: child.name().to_string(), transform, outline: placed });
        Ok(placed)
    }

    /// Places a child beside a box of this cell, turned as asked, and
    /// returns the transform used.
    pub fn place_beside(
        &mut self,
        child: &dyn Outline,
        orientation: Orientation,
        anchor: &Rect,
        side: Side,
        gap: i32,
        align: Align,
    ) -> Result<Transform> {
        let outline = child.outline().ok_or_else(|| GeometryError::Hollow(child.name().to_string()))?;
        let turned = outline.transformed(&Transform::new(Point::ORIGIN, orientation));
        let offset = beside(anchor, &turned, side, gap, align)?;
        let transform = Transform::new(offset, orientation);
        self.place(child, transform)?;
        Ok(transform)
    }

    pub fn on_layer(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        let rects = self.shapes.iter().map(|shape| &shape.rect);
        let children = self.instances.iter().map(|instance| &instance.outline);
        Rect::bounding(rects.chain(children))
    }
}

impl Outline for Cell {
    fn name(&self) -> &str {
        &self.name
    }

    fn outline(&self) -> Option<Rect> {
        self.bbox()
    }
}

/// A structure read from another GDS file, with its pin shapes flattened
/// and named from the text labels that lie on them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Embedded {
    pub name: String,
    pub outline: Rect,
    pub terminals: Vec<Terminal>,
    /// Every pin shape, labelled or not, with the drawn metal it marks.
    pub pins: Vec<(Layer, Rect)>,
    /// Every rectangle of drawn metal, flattened.
    pub metal: Vec<(Layer, Rect)>,
}

impl Embedded {
    pub fn terminal(&self, name: &str) -> Option<&Terminal> {
        self.terminals.iter().find(|terminal| terminal.name == name)
    }
}

impl Outline for Embedded {
    fn name(&self) -> &str {
        &self.name
    }

    fn outline(&self) -> Option<Rect> {
        Some(self.outline)
    }
}

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

pub struct Library {
    pub name: String,
    cells: Vec<Cell>,
    foreign: Vec<GdsStruct>,
    names: BTreeSet<String>,
}

fn gds_error(path: &Path, message: impl ToString) -> GeometryError {
    GeometryError::Gds { path: path.display().to_string(), message: message.to_string() }
}

impl Library {
    pub fn new(name: &str) -> Library {
        Library { name: name.to_string(), cells: Vec::new(), foreign: Vec::new(), names: BTreeSet::new() }
    }

    /// Adds a cell. The same cell added twice is kept once.
    pub fn add(&mut self, cell: Cell) -> Result<()> {
        if let Some(known) = self.cells.iter().find(|known| known.name == cell.name) {
            if *known == cell {
                return Ok(());
            }
            return Err(GeometryError::Duplicate(cell.name));
        }
        if self.names.contains(&cell.name) {
            return Err(GeometryError::Duplicate(cell.name));
        }
        self.names.insert(cell.name.clone());
        self.cells.push(cell);
        Ok(())
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    pub fn cells(&self) -> &[Cell] {
        &self.cells
    }

    fn unique(&self, name: &str) -> String {
        if !self.names.contains(name) {
            return name.to_string();
        }
        (1..).map(|n| format!("{name}_{n}")).find(|candidate| !self.names.contains(candidate)).unwrap_or_default()
    }

    /// Copies a structure and everything below it from a GDS file. Names
    /// that clash with cells already here get a numeric suffix.
    pub fn embed(&mut self, path: &Path, top: &str) -> Result<Embedded> {
        let source = GdsLibrary::open(path).map_err(|error| gds_error(path, format!("{error:?}")))?;
        if (source.units.db_unit() - DBU_METRES).abs() > 1e-15 {
            return Err(gds_error(path, format!("database unit {} m, expected 1 nm", source.units.db_unit())));
        }
        let structs: HashMap<&str, &GdsStruct> = source.structs.iter().map(|one| (one.name.as_str(), one)).collect();
        if !structs.contains_key(top) {
            return Err(gds_error(path, format!("no structure {top}")));
        }

        // collect descendants
        let mut order = vec![top.to_string()];
        let mut index = 0;
        while index < order.len() {
            let current = structs.get(order[index].as_str()).ok_or_else(|| gds_error(path, format!("missing structure {}", order[index])))?;
            for element in &current.elems {
                let child = match element {
                    GdsElement::GdsStructRef(reference) => &reference.name,
                    GdsElement::GdsArrayRef(reference) => &reference.name,
                    _ => continue,
                };
                if !order.contains(child) {
                    order.push(child.clone());
                }
            }
            index += 1;
        }

        // rename and copy
        let mut renamed = BTreeMap::new();
        for name in &order {
            let fresh = self.unique(name);
            self.names.insert(fresh.clone());
            renamed.insert(name.clone(), fresh);
        }
        for name in &order {
            let mut copy = structs[name.as_str()].clone();
            copy.name = renamed[name].clone();
            for element in copy.elems.iter_mut() {
                match element {
                    GdsElement::GdsStructRef(reference) => reference.name = renamed[&reference.name].clone(),
                    GdsElement::GdsArrayRef(reference) => reference.name = renamed[&reference.name].clone(),
                    _ => {}
                }
            }
            self.foreign.push(copy);
        }

        // outline and terminals
        let mut flat = Flat::default();
        flatten(path, &structs, top, &Transform::default(), &mut flat, 0)?;
        let outline = flat.outline.ok_or_else(|| gds_error(path, format!("structure {top} has no shapes")))?;
        let mut terminals = Vec::new();
        for (text, x, y) in &flat.texts {
            let found = flat.pins.iter().find(|(_, rect)| rect.contains_point(*x, *y));
            if let Some((layer, rect)) = found {
                if !terminals.iter().any(|terminal: &Terminal| &terminal.name == text) {
                    terminals.push(Terminal::new(text, *layer, *rect));
                }
            }
        }
        Ok(Embedded { name: renamed[top].clone(), outline, terminals, pins: flat.pins, metal: flat.metal })
    }

    pub fn to_gds(&self) -> Result<GdsLibrary> {
        let mut library = GdsLibrary::new(&self.name);
        library.units = GdsUnits::new(DBU_METRES / 1e-6, DBU_METRES);
        library.dates = fixed_dates();
        for cell in &self.cells {
            library.structs.push(cell_to_gds(cell)?);
        }
        for foreign in &self.foreign {
            let mut copy = foreign.clone();
            copy.dates = fixed_dates();
            library.structs.push(copy);
        }
        Ok(library)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
            std::fs::create_dir_all(parent).map_err(|error| gds_error(path, error))?;
        }
        self.to_gds()?.save(path).map_err(|error| gds_error(path, format!("{error:?}")))
    }

    /// Reads a GDS file of rectangles, labels and Manhattan references, such
    /// as one this library wrote. Any other element is an error.
    pub fn read(path: &Path) -> Result<Library> {
        let source = GdsLibrary::open(path).map_err(|error| gds_error(path, format!("{error:?}")))?;
        if (source.units.db_unit() - DBU_METRES).abs() > 1e-15 {
            return Err(gds_error(path, format!("database unit {} m, expected 1 nm", source.units.db_unit())));
        }
        let mut library = Library::new(&source.name);
        let mut outlines: HashMap<String, Rect> = HashMap::new();
        let mut pending: Vec<&GdsStruct> = source.structs.iter().collect();

        // children first, so that every instance knows its box
        while !pending.is_empty() {
            let before = pending.len();
            let mut waiting = Vec::new();
            for one in pending {
                let ready = one.elems.iter().all(|element| match element {
                    GdsElement::GdsStructRef(reference) => outlines.contains_key(&reference.name),
                    _ => true,
                });
                if !ready {
                    waiting.push(one);
                    continue;
                }
                let cell = cell_from_gds(path, one, &outlines)?;
                if let Some(outline) = cell.bbox() {
                    outlines.insert(cell.name.clone(), outline);
                }
                library.add(cell)?;
            }
            if waiting.len() == before {
                return Err(gds_error(path, "references to missing or recursive structures"));
            }
            pending = waiting;
        }
        Ok(library)
    }
}

fn fixed_dates() -> GdsDateTimes {
    // Fixed stamps keep the written file the same from build to build.
    let epoch = GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: epoch.clone(), accessed: epoch }
}

fn strans_of(orientation: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = orientation.parts();
    if !reflected && angle == 0 {
        return None;
    }
    Some(GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle: (angle != 0).then_some(angle as f64),
    })
}

fn orientation_of(strans: &Option<GdsStrans>) -> Option<Orientation> {
    let Some(strans) = strans else { return Some(Orientation::R0) };
    if strans.mag.is_some_and(|mag| (mag - 1.0).abs() > 1e-12) || strans.abs_mag || strans.abs_angle {
        return None;
    }
    let angle = strans.angle.unwrap_or(0.0);
    if (angle / 90.0 - (angle / 90.0).round()).abs() > 1e-9 {
        return None;
    }
    Orientation::from_parts(strans.reflected, angle.round() as i32)
}

fn cell_to_gds(cell: &Cell) -> Result<GdsStruct> {
    let mut gds = GdsStruct::new(&cell.name);
    gds.dates = fixed_dates();
    for shape in &cell.shapes {
        let rect = shape.rect;
        gds.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.number,
            datatype: shape.layer.datatype,
            xy: GdsPoint::vec(&[
                (rect.left, rect.bottom),
                (rect.right, rect.bottom),
                (rect.right, rect.top),
                (rect.left, rect.top),
                (rect.left, rect.bottom),
            ]),
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.at.x, label.at.y),
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(instance.transform.offset.x, instance.transform.offset.y),
            strans: strans_of(instance.transform.orientation),
            ..Default::default()
        }));
    }
    Ok(gds)
}

fn cell_from_gds(path: &Path, source: &GdsStruct, outlines: &HashMap<String, Rect>) -> Result<Cell> {
    let mut cell = Cell::new(&source.name);
    let unknown = |number: i16, datatype: i16| gds_error(path, format!("{}: layer {number}/{datatype} is not a project layer", source.name));
    for element in &source.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let layer = layers::find(boundary.layer, boundary.datatype).ok_or_else(|| unknown(boundary.layer, boundary.datatype))?;
                let rect = rectangle(&boundary.xy).ok_or_else(|| gds_error(path, format!("{}: a boundary is not a rectangle", source.name)))??;
                cell.add(layer, rect);
            }
            GdsElement::GdsTextElem(text) => {
                let layer = layers::find(text.layer, text.texttype).ok_or_else(|| unknown(text.layer, text.texttype))?;
                cell.label(layer, &text.string, Point::new(text.xy.x, text.xy.y)?);
            }
            GdsElement::GdsStructRef(reference) => {
                let orientation = orientation_of(&reference.strans)
                    .ok_or_else(|| gds_error(path, format!("{}: reference to {} is not Manhattan", source.name, reference.name)))?;
                let transform = Transform::new(Point::new(reference.xy.x, reference.xy.y)?, orientation);
                let outline = outlines[&reference.name].transformed(&transform);
                cell.instances.push(Instance { cell: reference.name.clone(), transform, outline });
            }
            _ => return Err(gds_error(path, format!("{}: unsupported element", source.name))),
        }
    }
    Ok(cell)
}

fn rectangle(points: &[GdsPoint]) -> Option<Result<Rect>> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let xs: BTreeSet<i32> = points.iter().map(|point| point.x).collect();
    let ys: BTreeSet<i32> = points.iter().map(|point| point.y).collect();
    let manhattan = points.windows(2).all(|pair| pair[0].x == pair[1].x || pair[0].y == pair[1].y);
    if xs.len() != 2 || ys.len() != 2 || !manhattan {
        return None;
    }
    let (x0, x1) = (*xs.first()?, *xs.last()?);
    let (y0, y1) = (*ys.first()?, *ys.last()?);
    Some(Rect::new(x0, y0, x1, y1))
}

// ---------------------------------------------------------------------------
// Flattening of foreign structures
// ---------------------------------------------------------------------------

#[derive(Default)]
struct Flat {
    outline: Option<Rect>,
    pins: Vec<(Layer, Rect)>,
    metal: Vec<(Layer, Rect)>,
    texts: Vec<(String, i32, i32)>,
}

impl Flat {
    fn extend(&mut self, points: impl Iterator<Item = Point>, transform: &Transform) -> Option<Rect> {
        let placed: Vec<Point> = points.map(|point| transform.apply(point)).collect();
        let left = placed.iter().map(|point| point.x).min()?;
        let right = placed.iter().map(|point| point.x).max()?;
        let bottom = placed.iter().map(|point| point.y).min()?;
        let top = placed.iter().map(|point| point.y).max()?;
        let rect = Rect { left, bottom, right: right.max(left + 1), top: top.max(bottom + 1) };
        self.outline = Some(self.outline.map_or(rect, |outline| outline.union(&rect)));
        Some(rect)
    }
}

fn flatten(
    path: &Path,
    structs: &HashMap<&str, &GdsStruct>,
    name: &str,
    transform: &Transform,
    flat: &mut Flat,
    depth: usize,
) -> Result<()> {
    if depth > 64 {
        return Err(gds_error(path, format!("structure {name} is nested too deeply")));
    }
    let source = structs.get(name).ok_or_else(|| gds_error(path, format!("missing structure {name}")))?;
    let point = |xy: &GdsPoint| Point { x: xy.x, y: xy.y };
    for element in &source.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let rect = flat.extend(boundary.xy.iter().map(point), transform);
                if let (Some(rect), Some(metal)) = (rect, pin_metal(boundary.layer, boundary.datatype)) {
                    if rectangle(&boundary.xy).is_some() {
                        flat.pins.push((metal, rect));
                    }
                }
                if let (Some(rect), Some(metal)) = (rect, drawn_metal(boundary.layer, boundary.datatype)) {
                    if rectangle(&boundary.xy).is_some() {
                        flat.metal.push((metal, rect));
                    }
                }
            }
            GdsElement::GdsBox(gds_box) => {
                flat.extend(gds_box.xy.iter().map(point), transform);
            }
            GdsElement::GdsPath(gds_path) => {
                let half = gds_path.width.unwrap_or(0).abs() / 2;
                let corners = gds_path.xy.iter().flat_map(|xy| {
                    [(-half, -half), (half, half)].map(|(dx, dy)| Point { x: xy.x + dx, y: xy.y + dy })
                });
                flat.extend(corners, transform);
            }
            GdsElement::GdsTextElem(text) if names_terminal(text.layer, text.texttype) => {
                let at = transform.apply(point(&text.xy));
                flat.texts.push((text.string.clone(), at.x, at.y));
            }
            GdsElement::GdsTextElem(_) => {}
            GdsElement::GdsStructRef(reference) => {
                let orientation = orientation_of(&reference.strans)
                    .ok_or_else(|| gds_error(path, format!("{name}: reference to {} is not Manhattan", reference.name)))?;
                let inner = Transform::new(point(&reference.xy), orientation);
                flatten(path, structs, &reference.name, &transform.after(&inner), flat, depth + 1)?;
            }
            GdsElement::GdsArrayRef(array) => {
                let orientation = orientation_of(&array.strans)
                    .ok_or_else(|| gds_error(path, format!("{name}: array of {} is not Manhattan", array.name)))?;
                let [origin, column_end, row_end] = &array.xy;
                let (columns, rows) = (array.cols.max(1) as i32, array.rows.max(1) as i32);
                for row in 0..rows {
                    for column in 0..columns {
                        let x = origin.x + (column_end.x - origin.x) / columns * column + (row_end.x - origin.x) / rows * row;
                        let y = origin.y + (column_end.y - origin.y) / columns * column + (row_end.y - origin.y) / rows * row;
                        let inner = Transform::new(Point { x, y }, orientation);
                        flatten(path, structs, &array.name, &transform.after(&inner), flat, depth + 1)?;
                    }
                }
            }
            GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

/// Texts that name terminals: the TEXT layer, and the pin and label
/// datatypes of metals. Marker texts such as HeatTrans are left out.
fn names_terminal(number: i16, datatype: i16) -> bool {
    let metal = Metal::STACK.iter().any(|metal| metal.layer().number == number);
    number == layers::TEXT.number || metal && (datatype == PIN_DATATYPE || datatype == TEXT_DATATYPE)
}

/// The drawn metal whose pin datatype this is.
fn drawn_metal(number: i16, datatype: i16) -> Option<Layer> {
    if datatype != 0 {
        return None;
    }
    Metal::STACK.iter().map(|metal| metal.layer()).find(|layer| layer.number == number)
}

fn pin_metal(number: i16, datatype: i16) -> Option<Layer> {
    if datatype != PIN_DATATYPE {
        return None;
    }
    Metal::STACK.iter().map(|metal| metal.layer()).find(|layer| layer.number == number)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use layers::*;

    #[test]
    fn off_grid_is_refused() {
        assert!(matches!(Rect::new(0, 0, 502, 1000), Err(GeometryError::OffGrid { .. })));
        assert!(matches!(um(0.503), Err(GeometryError::OffGrid { .. })));
        assert!(matches!(um(0.5004), Err(GeometryError::NotWhole(_))));
        assert!(Rect::new(0, 0, 505, 1000).is_ok());
        assert!(um(0.07).is_ok());
        assert!(matches!(Rect::new(0, 0, 0, 1000), Err(GeometryError::Empty(..))));
    }

    #[test]
    fn placement_beside() {
        let anchor = Rect::new(0, 0, 1000, 500).unwrap();
        let moving = Rect::new(-100, -100, 200, 100).unwrap();
        let right = beside(&anchor, &moving, Side::Right, 300, Align::Start).unwrap();
        assert_eq!(moving.translated(right.x, right.y).unwrap(), Rect::new(1300, 0, 1600, 200).unwrap());
        let below = beside(&anchor, &moving, Side::Below, 100, Align::End).unwrap();
        assert_eq!(moving.translated(below.x, below.y).unwrap(), Rect::new(700, -300, 1000, -100).unwrap());
        let odd = Rect::new(0, 0, 305, 100).unwrap();
        assert!(beside(&anchor, &odd, Side::Above, 0, Align::Centre).is_err());
    }

    #[test]
    fn orientations_compose() {
        let point = Point { x: 30, y: 10 };
        assert_eq!(Orientation::MY.apply(point), Point { x: -30, y: 10 });
        assert_eq!(Orientation::MXR90.apply(point), Point { x: 10, y: 30 });
        let outer = Transform::new(Point { x: 100, y: 0 }, Orientation::R90);
        let inner = Transform::new(Point { x: 5, y: 0 }, Orientation::MX);
        assert_eq!(outer.after(&inner).apply(point), outer.apply(inner.apply(point)));
    }

    #[test]
    fn gds_reads_back() {
        let folder = std::env::temp_dir().join(format!("letloop-geometry-{}", std::process::id()));
        let path = folder.join("readback.gds");

        let mut leaf = Cell::new("leaf");
        leaf.add(METAL1, Rect::new(0, 0, 400, 160).unwrap());
        leaf.add(VIA1, Rect::new(100, -15, 290, 175).unwrap());
        let mut top = Cell::new("top");
        top.pin(METAL2, Rect::new(-500, -500, 0, 0).unwrap(), "OUT");
        top.place(&leaf, Transform::new(Point { x: 1000, y: 200 }, Orientation::R90)).unwrap();
        let mut library = Library::new("readback");
        library.add(leaf.clone()).unwrap();
        library.add(top.clone()).unwrap();
        library.write(&path).unwrap();

        let read = Library::read(&path).unwrap();
        assert_eq!(read.cell("leaf"), Some(&leaf));
        assert_eq!(read.cell("top"), Some(&top));
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn changed_duplicate_is_refused() {
        let mut library = Library::new("twice");
        let mut first = Cell::new("same");
        first.add(METAL1, Rect::new(0, 0, 200, 200).unwrap());
        library.add(first.clone()).unwrap();
        library.add(first.clone()).unwrap();
        first.add(METAL2, Rect::new(0, 0, 200, 200).unwrap());
        assert!(matches!(library.add(first), Err(GeometryError::Duplicate(_))));
    }

    #[test]
    fn garbled_gds_is_refused() {
        let folder = std::env::temp_dir().join(format!("letloop-garbled-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("garbled.gds");
        std::fs::write(&path, b"not a stream file").unwrap();
        assert!(Library::read(&path).is_err());
        assert!(Library::new("x").embed(&path, "top").is_err());
        std::fs::remove_dir_all(&folder).ok();
    }
}
