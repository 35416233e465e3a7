//! The layout check on synthetic mirrors written here, and on the cells the binary builds for both kits.

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use lazymirror::check::{check, CheckError, Report, INVARIANTS};
use lazymirror::geom::Rect;
use lazymirror::kit::{microns, sky130, Kit, Layer, MosFlavour, Sg13g2, Sky130};
use lazymirror::place::Slot;
use lazymirror::primitives::cap_array::placement;

// scratch folders

struct Scratch(PathBuf);

impl Scratch {
    fn new(label: &str) -> Scratch {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("lazymirror-check-{}-{number}-{label}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

// synthetic mirror

const PIECE: i64 = 600;
const ROW_GAP: i64 = 1500;

/// One diffusion row: the member of each finger pair, `a` for xm1 (drain iin) and `b` for xm2
/// (drain iout), with the finger width and length.
#[derive(Clone, Copy)]
struct Row {
    pairs: &'static str,
    w: i64,
    l: i64,
}

/// A simple mirror drawn like the crate draws one: rows of finger pairs, each between two
/// dummies, side by side under shared buses, with a poly strap for each row's gates and one tap
/// ring around everything.
#[derive(Clone)]
struct Mirror {
    cell: &'static str,
    pmos: bool,
    rail: &'static str,
    rail_is_supply: bool,
    rows: &'static [Row],
}

const ABBA: Row = Row { pairs: "abba", w: 2000, l: 1000 };
const N1X1: Mirror = Mirror { cell: "synthetic_n1x1", pmos: false, rail: "vss", rail_is_supply: true, rows: &[ABBA] };
const N1X4: Mirror =
    Mirror { cell: "synthetic_n1x4", pmos: false, rail: "vss", rail_is_supply: true, rows: &[Row { pairs: "bbabb", ..ABBA }] };
const P1X1: Mirror =
    Mirror { cell: "synthetic_p1x1", pmos: true, rail: "vdd", rail_is_supply: true, rows: &[Row { pairs: "abbaabba", w: 5000, l: 1000 }] };

/// What a synthetic shape is. The kit decides the layer: strips are local interconnect where the
/// kit has it and metal1 where it has not, and the buses sit one level above the strips.
#[derive(Clone, Copy, PartialEq, Debug)]
enum Role {
    Diff,
    Tap,
    Poly,
    Contact,
    Strip,
    StripVia,
    Bus,
    Nwell,
    Boundary,
}

impl Role {
    fn layer<K: Kit>(self) -> Layer {
        let layers = K::layers();
        match self {
            Role::Diff => layers.diff,
            Role::Tap => layers.tap,
            Role::Poly => layers.poly,
            Role::Contact => layers.contact,
            Role::Strip => layers.local.unwrap_or(layers.metal1),
            Role::StripVia => layers.local_via.unwrap_or(layers.via1),
            Role::Bus => layers.local.map_or(layers.metal2, |_| layers.metal1),
            Role::Nwell => layers.nwell,
            Role::Boundary => layers.boundary,
        }
    }
}

struct Drawing {
    shapes: Vec<(Role, Rect)>,
    pins: Vec<(&'static str, Rect)>,
    outline: Rect,
}

impl Mirror {
    fn fingers(&self, member: char) -> i64 {
        self.rows.iter().map(|row| 2 * row.pairs.chars().filter(|pair| *pair == member).count() as i64).sum()
    }

    fn total_w(&self, member: char) -> i64 {
        self.rows.iter().map(|row| 2 * row.w * row.pairs.chars().filter(|pair| *pair == member).count() as i64).sum()
    }

    fn l(&self, member: char) -> i64 {
        self.rows.iter().find(|row| row.pairs.contains(member)).expect("every member has a row").l
    }

    fn draw(&self) -> Drawing {
        let mut shapes = Vec::new();
        let w_max = self.rows.iter().map(|row| row.w).max().expect("a mirror has a row");
        let widths: Vec<i64> = self.rows.iter().map(|row| (2 * row.pairs.len() as i64 + 2) * (row.l + PIECE) + PIECE).collect();
        let right = widths.iter().sum::<i64>() + ROW_GAP * (widths.len() as i64 - 1);

        let iin = Rect::new(0, w_max + 1000, right, w_max + 1300);
        let iout = Rect::new(0, w_max + 1600, right, w_max + 1900);
        let rail = Rect::new(-1500, -2000, right, -1700);
        shapes.extend([(Role::Bus, iin), (Role::Bus, iout), (Role::Bus, rail)]);

        let cut = |x: i64, y: i64| Rect::new(x - 85, y - 85, x + 85, y + 85);
        let via_on = |x: i64, bus: Rect| cut(x, bus.y0 + 150);

        let mut origin = 0;
        for (row, width) in self.rows.iter().zip(&widths) {
            let (w, l) = (row.w, row.l);
            let pitch = l + PIECE;
            let mut fingers: Vec<Option<char>> = vec![None];
            for member in row.pairs.chars() {
                fingers.extend([Some(member), Some(member)]);
            }
            fingers.push(None);
            let count = fingers.len() as i64;
            shapes.push((Role::Diff, Rect::new(origin, 0, origin + width, w)));

            // source and drain pieces
            for k in 0..=count {
                let x0 = origin + k * pitch;
                let centre = x0 + PIECE / 2;
                let middle = k >= 2 && k % 2 == 0 && k <= count - 2;
                shapes.push((Role::Contact, cut(centre, w / 2)));
                let bus = match (middle, fingers.get(k as usize).copied().flatten()) {
                    (true, Some('a')) => iin,
                    (true, Some(_)) => iout,
                    _ => rail,
                };
                let strip = if bus == rail {
                    Rect::new(x0 + 100, rail.y0, x0 + PIECE - 100, w - 100)
                } else {
                    Rect::new(x0 + 100, 100, x0 + PIECE - 100, bus.y1)
                };
                shapes.extend([(Role::Strip, strip), (Role::StripVia, via_on(centre, bus))]);
            }

            // fingers, dummies tied to the rail from below
            let finger_x = |index: i64| origin + PIECE + index * pitch;
            for (index, member) in fingers.iter().enumerate() {
                let x0 = finger_x(index as i64);
                let (x1, centre) = (x0 + l, x0 + l / 2);
                match member {
                    Some(_) => shapes.push((Role::Poly, Rect::new(x0, -200, x1, w + 500))),
                    None => shapes.extend([
                        (Role::Poly, Rect::new(x0, -1200, x1, w + 200)),
                        (Role::Contact, Rect::new(centre - 85, -1100, centre + 85, -930)),
                        (Role::Strip, Rect::new(x0 + 50, rail.y0, x1 - 50, -900)),
                        (Role::StripVia, via_on(centre, rail)),
                    ]),
                }
            }

            // gate strap, contacted over the first device finger
            let (first, last) = (finger_x(1), finger_x(count - 2) + l);
            let centre = first + l / 2;
            shapes.extend([
                (Role::Poly, Rect::new(first, w + 300, last, w + 500)),
                (Role::Contact, Rect::new(centre - 85, w + 315, centre + 85, w + 485)),
                (Role::Strip, Rect::new(first + 50, w + 300, first + l - 50, iin.y1)),
                (Role::StripVia, via_on(centre, iin)),
            ]);
            origin += width + ROW_GAP;
        }

        // tap ring, tied to the rail on its left side
        let ring = Rect::new(-1500, -3000, right + 1500, w_max + 2600);
        let side = 330;
        shapes.extend([
            (Role::Tap, Rect::new(ring.x0, ring.y0, ring.x1, ring.y0 + side)),
            (Role::Tap, Rect::new(ring.x0, ring.y1 - side, ring.x1, ring.y1)),
            (Role::Tap, Rect::new(ring.x0, ring.y0, ring.x0 + side, ring.y1)),
            (Role::Tap, Rect::new(ring.x1 - side, ring.y0, ring.x1, ring.y1)),
            (Role::Contact, cut(ring.x0 + side / 2, rail.y0 + 150)),
            (Role::Strip, Rect::new(ring.x0, rail.y0, ring.x0 + side, rail.y1)),
            (Role::StripVia, cut(ring.x0 + side / 2, rail.y0 + 150)),
        ]);
        if self.pmos {
            shapes.push((Role::Nwell, ring.grow(500)));
        }
        shapes.push((Role::Boundary, ring));

        Drawing { shapes, pins: vec![("iin", iin), ("iout", iout), (self.rail, rail)], outline: ring }
    }

    fn write<K: Kit>(&self, dir: &Path) {
        let drawing = self.draw();
        let layers = K::layers();
        let bus = layers.routing_by_drawing(Role::Bus.layer::<K>()).expect("the bus layer carries pins");
        let strip = layers.routing_by_drawing(Role::Strip.layer::<K>()).expect("the strip layer is a routing layer");

        let mut top = GdsStruct::new(self.cell);
        for (role, rect) in &drawing.shapes {
            top.elems.push(boundary(role.layer::<K>(), rect));
        }
        for (name, rect) in &drawing.pins {
            top.elems.push(boundary(bus.pin, rect));
            top.elems.push(text(name, bus.label, (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2));
        }
        let mut library = GdsLibrary::new(self.cell);
        library.structs.push(top);
        library.save(dir.join(format!("{}.gds", self.cell))).unwrap();

        let um = microns;
        let mut lef = format!(
            "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO {0}\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  SIZE {1} BY {2} ;\n",
            self.cell,
            um(drawing.outline.width()),
            um(drawing.outline.height())
        );
        for (name, rect) in &drawing.pins {
            let use_ = match (*name == self.rail, self.rail_is_supply, self.pmos) {
                (true, true, false) => "GROUND",
                (true, true, true) => "POWER",
                _ => "SIGNAL",
            };
            lef += &format!(
                "  PIN {name}\n    DIRECTION INOUT ;\n    USE {use_} ;\n    PORT\n      LAYER {} ;\n        RECT {} {} {} {} ;\n    END\n  END {name}\n",
                bus.name,
                um(rect.x0),
                um(rect.y0),
                um(rect.x1),
                um(rect.y1)
            );
        }
        let outline = drawing.outline;
        lef += &format!(
            "  OBS\n    LAYER {} ;\n      RECT {} {} {} {} ;\n  END\nEND {}\nEND LIBRARY\n",
            strip.name,
            um(outline.x0),
            um(outline.y0),
            um(outline.x1),
            um(outline.y1),
            self.cell
        );
        fs::write(dir.join(format!("{}.lef", self.cell)), lef).unwrap();

        let model = if self.pmos { K::PMOS.model() } else { K::NMOS.model() };
        let rail = self.rail;
        let device = |name: &str, drain: &str, member: char| {
            format!(
                "{name} {drain} iin {rail} {rail} {model} w={} l={} {}={}\n",
                K::spice_length(self.total_w(member)),
                K::spice_length(self.l(member)),
                K::FINGER_KEY,
                self.fingers(member)
            )
        };
        let spice = format!(
            "* {0}\n.subckt {0} iin iout {rail}\n{1}{2}.ends {0}\n",
            self.cell,
            device("xm1", "iin", 'a'),
            device("xm2", "iout", 'b')
        );
        fs::write(dir.join(format!("{}.spice", self.cell)), spice).unwrap();
    }

    fn fresh<K: Kit>(&self) -> (Scratch, &'static str) {
        let scratch = Scratch::new(self.cell);
        self.write::<K>(&scratch.0);
        (scratch, self.cell)
    }
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let points = [(rect.x0, rect.y0), (rect.x0, rect.y1), (rect.x1, rect.y1), (rect.x1, rect.y0), (rect.x0, rect.y0)];
    let points: Vec<(i32, i32)> = points.iter().map(|(x, y)| (*x as i32, *y as i32)).collect();
    GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy: GdsPoint::vec(&points), ..Default::default() })
}

fn text(string: &str, layer: Layer, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.into(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

// built cells

const BUILT: [&str; 10] = [
    "simple_mirror_n1x1",
    "simple_mirror_n1x4",
    "simple_mirror_p1x1",
    "cascode_mirror_n1x1",
    "cascode_mirror_p1x1",
    "regulated_mirror_n1x1",
    "diff_pair_n",
    "diff_pair_p",
    "cap_array_1x1",
    "cap_array_1x2x4",
];

/// The cells `lazymirror build` writes for kit `K`, built once per test run.
fn built_dir<K: Kit>() -> &'static Path {
    static SKY130: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    static SG13G2: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    let once = if K::NAME == Sky130::NAME { &SKY130 } else { &SG13G2 };
    once.get_or_init(|| {
        let dir = std::env::temp_dir().join(format!("lazymirror-check-{}-built-{}", std::process::id(), K::NAME));
        let _ = fs::remove_dir_all(&dir);
        let status = std::process::Command::new(env!("CARGO_BIN_EXE_lazymirror"))
            .args(["build", "--kit", K::NAME, "--out"])
            .arg(&dir)
            .status()
            .expect("lazymirror runs");
        assert!(status.success(), "lazymirror build --kit {} failed", K::NAME);
        dir
    })
}

fn built<K: Kit>(cell: &'static str) -> (Scratch, &'static str) {
    let scratch = Scratch::new(cell);
    for extension in ["spice", "gds", "lef"] {
        let name = format!("{cell}.{extension}");
        fs::copy(built_dir::<K>().join(&name), scratch.0.join(&name)).unwrap_or_else(|error| panic!("{name}: {error}"));
    }
    (scratch, cell)
}

// helpers

fn run<K: Kit>(dir: &Path, cell: &str) -> Report {
    check::<K>(dir, cell).unwrap_or_else(|error| panic!("{error}"))
}

fn failing(report: &Report) -> Vec<&'static str> {
    INVARIANTS.into_iter().filter(|invariant| report.fails(invariant)).collect()
}

fn assert_passes<K: Kit>(dir: &Path, cell: &str) {
    let report = run::<K>(dir, cell);
    assert!(report.ok(), "{cell}: {:#?}", report.failed);
    assert_eq!(report.passed, INVARIANTS);
}

fn assert_fails_only<K: Kit>(dir: &Path, cell: &str, invariant: &str) {
    let report = run::<K>(dir, cell);
    assert_eq!(failing(&report), [invariant], "{cell}: {:#?}", report.failed);
    assert!(!report.ok());
}

fn edit_gds(dir: &Path, cell: &str, edit: impl FnOnce(&mut Vec<GdsElement>)) {
    let path = dir.join(format!("{cell}.gds"));
    let mut library = GdsLibrary::load(&path).unwrap();
    let top = library.structs.iter_mut().find(|strukt| strukt.name == cell).unwrap();
    edit(&mut top.elems);
    library.save(&path).unwrap();
}

fn edit_text(dir: &Path, file: &str, edit: impl FnOnce(String) -> String) {
    let path = dir.join(file);
    let text = fs::read_to_string(&path).unwrap();
    let edited = edit(text.clone());
    assert_ne!(edited, text, "the edit of {file} changed nothing");
    fs::write(&path, edited).unwrap();
}

fn rect_of(element: &GdsElement) -> Option<(Layer, Rect)> {
    match element {
        GdsElement::GdsBoundary(shape) => {
            let xs = shape.xy.iter().map(|point| point.x as i64);
            let ys = shape.xy.iter().map(|point| point.y as i64);
            Some(((shape.layer, shape.datatype), Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?)))
        }
        _ => None,
    }
}

/// Indices of the poly rectangles that cross diffusion, from left to right.
fn fingers<K: Kit>(elements: &[GdsElement]) -> Vec<usize> {
    let layers = K::layers();
    let diffusion: Vec<Rect> =
        elements.iter().filter_map(rect_of).filter(|(layer, _)| *layer == layers.diff).map(|(_, rect)| rect).collect();
    let mut found: Vec<(i64, usize)> = elements
        .iter()
        .enumerate()
        .filter_map(|(index, element)| Some((index, rect_of(element)?)))
        .filter(|(_, (layer, rect))| *layer == layers.poly && diffusion.iter().any(|diff| diff.intersect(rect).is_some()))
        .map(|(index, (_, rect))| (rect.x0, index))
        .collect();
    found.sort();
    found.into_iter().map(|(_, index)| index).collect()
}

fn shift(element: &mut GdsElement, dx: i32) {
    if let GdsElement::GdsBoundary(shape) = element {
        shape.xy.iter_mut().for_each(|point| point.x += dx);
    }
}

fn remove_top_ring_side<K: Kit>(dir: &Path, cell: &str) {
    let tap = K::layers().tap;
    edit_gds(dir, cell, |elements| {
        let top = (0..elements.len())
            .filter_map(|index| Some((index, rect_of(&elements[index])?)))
            .filter(|(_, (layer, rect))| *layer == tap && rect.width() > rect.height())
            .max_by_key(|(_, (_, rect))| rect.y1)
            .expect("a tap ring");
        elements.remove(top.0);
    });
}

fn remove_first_dummy<K: Kit>(dir: &Path, cell: &str) {
    edit_gds(dir, cell, |elements| {
        let first = fingers::<K>(elements)[0];
        elements.remove(first);
    });
}

fn shift_finger<K: Kit>(dir: &Path, cell: &str, finger: usize, dx: i32) {
    edit_gds(dir, cell, |elements| {
        let index = fingers::<K>(elements)[finger];
        shift(&mut elements[index], dx);
    });
}

/// Rewrites the tokens of the line of `device` in the netlist.
fn edit_device(dir: &Path, cell: &str, device: &str, change: impl Fn(&mut Vec<String>)) {
    edit_text(dir, &format!("{cell}.spice"), |text| {
        let lines: Vec<String> = text
            .lines()
            .map(|line| {
                if !line.starts_with(&format!("{device} ")) {
                    return line.to_string();
                }
                let mut tokens: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                change(&mut tokens);
                tokens.join(" ")
            })
            .collect();
        lines.join("\n") + "\n"
    });
}

/// Changes parameter `key` of `device` on its own line of the netlist.
fn edit_param(dir: &Path, cell: &str, device: &str, key: &str, change: impl Fn(&str) -> String) {
    edit_device(dir, cell, device, |tokens| {
        for token in tokens.iter_mut() {
            if let Some((name, value)) = token.split_once('=').filter(|(name, _)| *name == key) {
                *token = format!("{name}={}", change(value));
            }
        }
    });
}

fn swap_lines(dir: &Path, file: &str, first: &str, second: &str) {
    edit_text(dir, file, |text| {
        let mut lines: Vec<&str> = text.lines().collect();
        let a = lines.iter().position(|line| line.starts_with(first)).unwrap();
        let b = lines.iter().position(|line| line.starts_with(second)).unwrap();
        lines.swap(a, b);
        lines.join("\n") + "\n"
    });
}

fn swap_spice_pins(dir: &Path, cell: &str) {
    edit_text(dir, &format!("{cell}.spice"), |text| {
        text.lines()
            .map(|line| {
                let mut tokens: Vec<&str> = line.split_whitespace().collect();
                if tokens.first().is_some_and(|token| token.eq_ignore_ascii_case(".subckt")) {
                    tokens.swap(2, 3);
                    return tokens.join(" ");
                }
                line.to_string()
            })
            .collect::<Vec<_>>()
            .join("\n")
            + "\n"
    });
}

/// Swaps the first two PIN blocks of the LEF as text, so that nothing else in the file changes.
fn swap_lef_pins(dir: &Path, cell: &str) {
    edit_text(dir, &format!("{cell}.lef"), |text| {
        let lines: Vec<&str> = text.lines().collect();
        let mut blocks: Vec<(usize, usize)> = Vec::new();
        for (start, line) in lines.iter().enumerate() {
            if let Some(name) = line.trim().strip_prefix("PIN ") {
                let end_line = format!("END {}", name.trim());
                let length = lines[start..].iter().position(|line| line.trim() == end_line).expect("the pin ends");
                blocks.push((start, start + length + 1));
            }
        }
        let [(a0, a1), (b0, b1), ..] = blocks[..] else { panic!("{cell}.lef has fewer than two pins") };
        let swapped = [&lines[..a0], &lines[b0..b1], &lines[a1..b0], &lines[a0..a1], &lines[b1..]].concat();
        swapped.join("\n") + "\n"
    });
}

fn labels(elements: &[GdsElement], string: &str) -> Vec<usize> {
    (0..elements.len()).filter(|index| matches!(&elements[*index], GdsElement::GdsTextElem(text) if text.string == string)).collect()
}

fn move_label<K: Kit>(dir: &Path, cell: &str, string: &str, to: impl Fn(&Rect) -> (i32, i32)) {
    edit_gds(dir, cell, |elements| {
        let index = labels(elements, string)[0];
        let GdsElement::GdsTextElem(label) = &elements[index] else { unreachable!() };
        let (x, y) = (label.xy.x as i64, label.xy.y as i64);
        let layers = K::layers();
        let drawing =
            layers.routing.iter().find(|routing| routing.label == (label.layer, label.texttype)).expect("a label purpose").drawing;
        let metal = elements
            .iter()
            .filter_map(rect_of)
            .find(|(layer, rect)| *layer == drawing && rect.contains_point(x, y))
            .map(|(_, rect)| rect)
            .expect("the label sits on its metal");
        let (x, y) = to(&metal);
        let GdsElement::GdsTextElem(label) = &mut elements[index] else { unreachable!() };
        label.xy = GdsPoint::new(x, y);
    });
}

/// Every report of a cell, with its shapes in reverse order and its device lines swapped.
fn reorder_reports<K: Kit>(dir: &Path, cell: &str) -> Vec<Report> {
    let mut reports = vec![run::<K>(dir, cell)];
    edit_gds(dir, cell, |elements| elements.reverse());
    reports.push(run::<K>(dir, cell));
    swap_lines(dir, &format!("{cell}.spice"), "xm1 ", "xm2 ");
    reports.push(run::<K>(dir, cell));
    reports
}

fn assert_same(reports: &[Report]) {
    for report in &reports[1..] {
        assert_eq!(report.passed, reports[0].passed);
        assert_eq!(report.failed, reports[0].failed);
    }
}

/// A case the check does not meet yet passes while `signoff/pending` lists its row, and fails
/// once the check meets it and the row is still there.
fn listed_miss(name: &str, met: bool) {
    let pending = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = fs::read_to_string(&pending).unwrap_or_else(|error| panic!("signoff/pending: {error}"));
    let row = format!("lazymirror:check:miss:{name}");
    let listed = text.lines().any(|line| line.split_whitespace().next() == Some(row.as_str()));
    assert!(met || listed, "the check misses {name} and signoff/pending does not list {row}");
    assert!(!(met && listed), "the check meets {name} now, so the row {row} must be dropped from signoff/pending");
}

// scenarios, each run on a synthetic cell and on a built cell of each kit

type Fresh<'a> = &'a dyn Fn() -> (Scratch, &'static str);

macro_rules! scenario {
    ($scenario:ident, $synthetic:expr, $built:expr) => {
        scenario!($scenario = $scenario, $synthetic, $built);
    };
    ($name:ident = $scenario:ident, $synthetic:expr, $built:expr) => {
        mod $name {
            use super::*;

            #[test]
            fn synthetic() {
                super::$scenario::<Sky130>(&|| $synthetic.fresh::<Sky130>());
            }

            #[test]
            fn synthetic_sg13g2() {
                super::$scenario::<Sg13g2>(&|| $synthetic.fresh::<Sg13g2>());
            }

            #[test]
            fn built_sky130() {
                super::$scenario::<Sky130>(&|| super::built::<Sky130>($built));
            }

            #[test]
            fn built_sg13g2() {
                super::$scenario::<Sg13g2>(&|| super::built::<Sg13g2>($built));
            }
        }
    };
}

fn ring_side_removed<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    remove_top_ring_side::<K>(&scratch.0, cell);
    assert_fails_only::<K>(&scratch.0, cell, "ring");
}

/// The right side of the ring moved out until it only shares an edge with the top and bottom
/// sides passes, one grid step further fails.
fn ring_gap_of_one_grid_step<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let taps = |elements: &[GdsElement]| -> Vec<(usize, Rect)> {
        (0..elements.len())
            .filter_map(|index| match rect_of(&elements[index]) {
                Some((layer, rect)) if layer == K::layers().tap => Some((index, rect)),
                _ => None,
            })
            .collect()
    };
    let right_side = |elements: &[GdsElement]| {
        taps(elements).into_iter().filter(|(_, rect)| rect.height() > rect.width()).max_by_key(|(_, rect)| rect.x0).unwrap()
    };

    edit_gds(&scratch.0, cell, |elements| {
        let (index, right) = right_side(elements);
        let top = taps(elements).into_iter().filter(|(_, rect)| rect.width() > rect.height()).map(|(_, rect)| rect.x1).max().unwrap();
        shift(&mut elements[index], (top - right.x0) as i32);
    });
    assert_passes::<K>(&scratch.0, cell);

    edit_gds(&scratch.0, cell, |elements| {
        let (index, _) = right_side(elements);
        shift(&mut elements[index], 5);
    });
    assert_fails_only::<K>(&scratch.0, cell, "ring");
}

fn dummy_removed<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    remove_first_dummy::<K>(&scratch.0, cell);
    assert_fails_only::<K>(&scratch.0, cell, "dummies");
}

/// The first device finger and the one in the middle of the row, 5 nm either way.
fn centroid_one_grid_step_off<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let count = fingers::<K>(&GdsLibrary::load(scratch.0.join(format!("{cell}.gds"))).unwrap().structs[0].elems).len();
    for finger in [1, count / 2] {
        for dx in [5, -5] {
            let (scratch, cell) = fresh();
            shift_finger::<K>(&scratch.0, cell, finger, dx);
            assert_fails_only::<K>(&scratch.0, cell, "centroids");
        }
    }
}

fn sizes_one_step_off<K: Kit>(fresh: Fresh) {
    let step = |delta: i64| move |value: &str| K::spice_length(K::parse_spice_length(value).unwrap() + delta);
    let count = |delta: i64| move |value: &str| (value.parse::<i64>().unwrap() + delta).to_string();
    for device in ["xm1", "xm2"] {
        for delta in [5, -5] {
            for key in ["w", "l"] {
                let (scratch, cell) = fresh();
                edit_param(&scratch.0, cell, device, key, step(delta));
                assert_fails_only::<K>(&scratch.0, cell, "sizes");
            }
        }
        for delta in [1, -1] {
            let (scratch, cell) = fresh();
            edit_param(&scratch.0, cell, device, K::FINGER_KEY, count(delta));
            assert_fails_only::<K>(&scratch.0, cell, "sizes");
        }
    }
}

fn device_without_gates_and_gates_without_device<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    edit_text(&scratch.0, &format!("{cell}.spice"), |text| {
        let length = K::spice_length(1000);
        text.replace(".ends", &format!("xm3 iout iout mid vss {} w={length} l={length} {}=1\n.ends", K::NMOS.model(), K::FINGER_KEY))
    });
    let report = run::<K>(&scratch.0, cell);
    assert_eq!(failing(&report), ["sizes"], "{:#?}", report.failed);
    assert!(report.failed.iter().any(|finding| finding.detail.contains("xm3 has no gate region")), "{:#?}", report.failed);

    let (scratch, cell) = fresh();
    edit_text(&scratch.0, &format!("{cell}.spice"), |text| {
        text.lines().filter(|line| !line.starts_with("xm2")).map(|line| format!("{line}\n")).collect()
    });
    let report = run::<K>(&scratch.0, cell);
    assert!(
        report.failed.iter().any(|finding| finding.invariant == "sizes" && finding.detail.contains("matches no netlist device")),
        "{:#?}",
        report.failed
    );
}

fn pins_out_of_order<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    swap_lef_pins(&scratch.0, cell);
    assert_fails_only::<K>(&scratch.0, cell, "pins");

    let (scratch, cell) = fresh();
    swap_spice_pins(&scratch.0, cell);
    assert_fails_only::<K>(&scratch.0, cell, "pins");
}

fn missing_and_doubled_labels<K: Kit>(fresh: Fresh) {
    for pin in ["iin", "iout", "vss"] {
        let (scratch, cell) = fresh();
        edit_gds(&scratch.0, cell, |elements| {
            let index = labels(elements, pin)[0];
            elements.remove(index);
        });
        assert_fails_only::<K>(&scratch.0, cell, "pins");

        let (scratch, cell) = fresh();
        edit_gds(&scratch.0, cell, |elements| {
            let index = labels(elements, pin)[0];
            let copy = elements[index].clone();
            elements.push(copy);
        });
        assert_fails_only::<K>(&scratch.0, cell, "pins");
    }
}

/// A label on the corner of its metal passes, one grid step past it fails.
fn label_just_off_metal<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    move_label::<K>(&scratch.0, cell, "iout", |metal| (metal.x1 as i32, metal.y0 as i32));
    assert_passes::<K>(&scratch.0, cell);
    move_label::<K>(&scratch.0, cell, "iout", |metal| (metal.x1 as i32 + 5, metal.y0 as i32));
    assert!(run::<K>(&scratch.0, cell).fails("pins"));
}

fn orders_give_one_verdict<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let reports = reorder_reports::<K>(&scratch.0, cell);
    assert!(reports[0].ok(), "{:#?}", reports[0].failed);
    assert_same(&reports);

    let (scratch, cell) = fresh();
    shift_finger::<K>(&scratch.0, cell, 1, 5);
    let reports = reorder_reports::<K>(&scratch.0, cell);
    assert_eq!(failing(&reports[0]), ["centroids"]);
    assert_same(&reports);
}

fn missing_views<K: Kit>(fresh: Fresh) {
    for extension in ["spice", "gds", "lef"] {
        let (scratch, cell) = fresh();
        let file = format!("{cell}.{extension}");
        fs::remove_file(scratch.0.join(&file)).unwrap();
        match check::<K>(&scratch.0, cell) {
            Err(error @ CheckError::Missing { .. }) => assert!(error.to_string().contains(&file)),
            other => panic!("{file}: expected a missing-file error, got {other:?}"),
        }
    }
}

fn assert_garbled<K: Kit>(dir: &Path, cell: &str, file: &str, words: &str) {
    match check::<K>(dir, cell) {
        Err(error @ CheckError::Garbled { .. }) => {
            let message = error.to_string();
            assert!(message.contains(cell) && message.contains(file) && message.contains(words), "{message}");
        }
        other => panic!("{file}: expected a garbled-file error, got {other:?}"),
    }
}

fn garbled_gds<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let path = scratch.0.join(format!("{cell}.gds"));
    let bytes = fs::read(&path).unwrap();
    fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    assert_garbled::<K>(&scratch.0, cell, ".gds", "GDS reader");

    fs::write(&path, b"this is not a GDS file at all").unwrap();
    assert_garbled::<K>(&scratch.0, cell, ".gds", "GDS");

    let mut flipped = bytes.clone();
    for byte in &mut flipped[40..80] {
        *byte ^= 0x5a;
    }
    fs::write(&path, &flipped).unwrap();
    assert!(matches!(check::<K>(&scratch.0, cell), Err(CheckError::Garbled { .. })));
}

fn gds_outside_the_format<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let (layer, datatype) = K::layers().metal1;
    edit_gds(&scratch.0, cell, |elements| {
        let notch = GdsPoint::vec(&[(0, 0), (0, 500), (200, 500), (200, 250), (400, 250), (400, 0), (0, 0)]);
        elements.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: notch, ..Default::default() }));
    });
    assert_garbled::<K>(&scratch.0, cell, ".gds", &format!("boundary on {layer}/{datatype} is not a rectangle"));

    let (scratch, cell) = fresh();
    edit_gds(&scratch.0, cell, |elements| {
        elements.push(GdsElement::GdsStructRef(GdsStructRef { name: "other".into(), xy: GdsPoint::new(0, 0), ..Default::default() }));
    });
    assert_garbled::<K>(&scratch.0, cell, ".gds", "not flat");

    let (scratch, cell) = fresh();
    let path = scratch.0.join(format!("{cell}.gds"));
    let mut library = GdsLibrary::load(&path).unwrap();
    library.structs[0].name = "renamed".into();
    library.save(&path).unwrap();
    assert_garbled::<K>(&scratch.0, cell, ".gds", "no structure");
}

fn garbled_lef<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let file = format!("{cell}.lef");
    edit_text(&scratch.0, &file, |text| text[..text.len() / 2].to_string());
    assert_garbled::<K>(&scratch.0, cell, ".lef", "LEF reader");

    let (scratch, cell) = fresh();
    edit_text(&scratch.0, &file, |text| text.replacen("PORT", "PORTS", 1));
    assert_garbled::<K>(&scratch.0, cell, ".lef", "LEF reader");

    let (scratch, cell) = fresh();
    edit_text(&scratch.0, &file, |text| text.replace(cell, "renamed"));
    assert_garbled::<K>(&scratch.0, cell, ".lef", "no MACRO");
}

fn garbled_spice<K: Kit>(fresh: Fresh) {
    let fingers = format!(" {}=", K::FINGER_KEY);
    let other = if K::FINGER_KEY == "nf" { " ng=" } else { " nf=" };
    let length = format!(" l={} ", K::spice_length(1000));
    let cases: [(&dyn Fn(String) -> String, String); 5] = [
        (&|text| text.lines().filter(|line| !line.starts_with(".ends")).map(|line| format!("{line}\n")).collect(), "no .ends".into()),
        (&|text| text.replacen(&fingers, &format!(" m=2{fingers}"), 1), "unknown parameter m=2".into()),
        (&|text| text.replacen(&length, " l=1um ", 1), "l=1um is not a length".into()),
        (&|text| text + "this is not spice\n", "unsupported element".into()),
        (&|text| text.replacen(&fingers, other, 1), format!("unknown parameter{other}")),
    ];
    for (edit, words) in cases {
        let (scratch, cell) = fresh();
        edit_text(&scratch.0, &format!("{cell}.spice"), edit);
        assert_garbled::<K>(&scratch.0, cell, ".spice", &words);
    }
}

scenario!(ring_side_removed, N1X4, "simple_mirror_n1x4");
scenario!(ring_gap_of_one_grid_step, N1X1, "simple_mirror_n1x1");
scenario!(dummy_removed, N1X1, "simple_mirror_n1x1");
scenario!(centroid_one_grid_step_off, N1X1, "simple_mirror_n1x1");
scenario!(sizes_one_step_off, N1X4, "simple_mirror_n1x4");
scenario!(device_without_gates_and_gates_without_device, N1X1, "simple_mirror_n1x1");
scenario!(pins_out_of_order, N1X4, "simple_mirror_n1x4");
scenario!(missing_and_doubled_labels, N1X4, "simple_mirror_n1x4");
scenario!(label_just_off_metal, N1X1, "simple_mirror_n1x1");
scenario!(orders_give_one_verdict, N1X4, "simple_mirror_n1x4");
scenario!(missing_views, N1X1, "simple_mirror_n1x1");
scenario!(garbled_gds, N1X1, "simple_mirror_n1x1");
scenario!(gds_outside_the_format, N1X1, "simple_mirror_n1x1");
scenario!(garbled_lef, N1X1, "simple_mirror_n1x1");
scenario!(garbled_spice, N1X1, "simple_mirror_n1x1");

#[test]
fn synthetic_cells_pass() {
    for mirror in [N1X1, N1X4, P1X1] {
        let (scratch, cell) = mirror.fresh::<Sky130>();
        assert_passes::<Sky130>(&scratch.0, cell);
        let (scratch, cell) = mirror.fresh::<Sg13g2>();
        assert_passes::<Sg13g2>(&scratch.0, cell);
    }
}

#[test]
fn built_cells_pass() {
    for cell in BUILT {
        let (scratch, cell) = built::<Sky130>(cell);
        assert_passes::<Sky130>(&scratch.0, cell);
        let (scratch, cell) = built::<Sg13g2>(cell);
        assert_passes::<Sg13g2>(&scratch.0, cell);
    }
}

// cases the built cells do not have

#[test]
fn dummy_on_a_signal_rail_fails_dummies() {
    let supply = Mirror { cell: "synthetic_gnd", rail: "gnd", ..N1X1 };
    let (scratch, cell) = supply.fresh::<Sky130>();
    assert_passes::<Sky130>(&scratch.0, cell);

    let signal = Mirror { cell: "synthetic_gnd_signal", rail: "gnd", rail_is_supply: false, ..N1X1 };
    let (scratch, cell) = signal.fresh::<Sky130>();
    let report = run::<Sky130>(&scratch.0, cell);
    assert!(report.fails("dummies") && report.fails("sizes"), "{:#?}", report.failed);
    assert!(!report.fails("pins") && !report.fails("centroids") && !report.fails("ring"));
}

#[test]
fn shorted_pins_fail_pins() {
    let (scratch, cell) = N1X1.fresh::<Sky130>();
    edit_gds(&scratch.0, cell, |elements| elements.push(boundary(sky130::MET1, &Rect::new(0, 3000, 300, 4000))));
    let report = run::<Sky130>(&scratch.0, cell);
    assert!(
        report.failed.iter().any(|finding| finding.invariant == "pins" && finding.detail.contains("iin and iout are joined")),
        "{:#?}",
        report.failed
    );
}

#[test]
fn gds_reader_stop_is_an_error() {
    // a LIBNAME record without a string makes gds21 0.2 index out of bounds
    let (scratch, cell) = N1X1.fresh::<Sky130>();
    let mut bytes = vec![0x00, 0x06, 0x00, 0x02, 0x00, 0x03, 0x00, 0x1c, 0x01, 0x02];
    bytes.extend([0; 24]);
    bytes.extend([0x00, 0x04, 0x02, 0x06]);
    fs::write(scratch.0.join(format!("{cell}.gds")), bytes).unwrap();
    assert_garbled::<Sky130>(&scratch.0, cell, ".gds", "stopped on a broken record");
}

#[test]
fn unknown_cell_is_missing() {
    let (scratch, _) = N1X1.fresh::<Sky130>();
    assert!(matches!(check::<Sky130>(&scratch.0, "nocell"), Err(CheckError::Missing { .. })));
}

// wells, bodies and models

/// The shapes of `layer`, replaced by what `change` makes of them and of the device diffusion.
fn redraw_layer<K: Kit>(dir: &Path, cell: &str, layer: Layer, change: impl FnOnce(&[Rect], &[Rect]) -> Vec<Rect>) {
    edit_gds(dir, cell, |elements| {
        let old: Vec<Rect> = elements.iter().filter_map(rect_of).filter(|(on, _)| *on == layer).map(|(_, rect)| rect).collect();
        let diffusion = device_diffusion::<K>(elements);
        elements.retain(|element| !matches!(rect_of(element), Some((on, _)) if on == layer));
        for rect in change(&old, &diffusion) {
            elements.push(boundary(layer, &rect));
        }
    });
}

/// Diffusion that poly crosses, which on SG13G2 tells it from the taps on the same layer.
fn device_diffusion<K: Kit>(elements: &[GdsElement]) -> Vec<Rect> {
    let layers = K::layers();
    let shapes: Vec<(Layer, Rect)> = elements.iter().filter_map(rect_of).collect();
    let poly: Vec<Rect> = shapes.iter().filter(|(layer, _)| *layer == layers.poly).map(|(_, rect)| *rect).collect();
    shapes
        .iter()
        .filter(|(layer, rect)| *layer == layers.diff && poly.iter().any(|poly| poly.intersect(rect).is_some()))
        .map(|(_, rect)| *rect)
        .collect()
}

fn bounding_box(dir: &Path, cell: &str) -> Rect {
    let library = GdsLibrary::load(dir.join(format!("{cell}.gds"))).unwrap();
    Rect::bounding(library.structs[0].elems.iter().filter_map(rect_of).map(|(_, rect)| rect)).unwrap()
}

/// Changes the token at `position` (0 is the instance name) on the line of `device`.
fn edit_token(dir: &Path, cell: &str, device: &str, position: usize, change: impl Fn(&str) -> String) {
    edit_device(dir, cell, device, |tokens| tokens[position] = change(&tokens[position]));
}

const BODY: usize = 4;
const MODEL: usize = 5;

fn pmos_without_nwell<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    redraw_layer::<K>(&scratch.0, cell, K::layers().nwell, |old, _| {
        assert!(!old.is_empty(), "{cell} has an n-well");
        Vec::new()
    });
    assert_fails_only::<K>(&scratch.0, cell, "wells");
}

/// The n-well's lower edge on the lower edge of the gates passes, one grid step higher fails.
fn nwell_edge_at_the_pmos_gates<K: Kit>(fresh: Fresh) {
    for (step, passes) in [(0, true), (5, false)] {
        let (scratch, cell) = fresh();
        redraw_layer::<K>(&scratch.0, cell, K::layers().nwell, |old, diffusion| {
            let bottom = diffusion.iter().map(|rect| rect.y0).min().unwrap() + step;
            old.iter().map(|well| Rect::new(well.x0, bottom, well.x1, well.y1)).collect()
        });
        match passes {
            true => assert_passes::<K>(&scratch.0, cell),
            false => assert_fails_only::<K>(&scratch.0, cell, "wells"),
        }
    }
}

/// An n-well below an NMOS row that ends on the lower edge of its gates passes, one grid step
/// higher fails.
fn nwell_edge_at_the_nmos_gates<K: Kit>(fresh: Fresh) {
    for (step, passes) in [(0, true), (5, false)] {
        let (scratch, cell) = fresh();
        let cell_box = bounding_box(&scratch.0, cell);
        redraw_layer::<K>(&scratch.0, cell, K::layers().nwell, |old, diffusion| {
            assert!(old.is_empty());
            let top = diffusion.iter().map(|rect| rect.y0).min().unwrap() + step;
            vec![Rect::new(cell_box.x0, cell_box.y0, cell_box.x1, top)]
        });
        match passes {
            true => assert_passes::<K>(&scratch.0, cell),
            false => assert_fails_only::<K>(&scratch.0, cell, "wells"),
        }
    }
}

fn nmos_in_nwell<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    let cell_box = bounding_box(&scratch.0, cell);
    redraw_layer::<K>(&scratch.0, cell, K::layers().nwell, |_, _| vec![cell_box.grow(500)]);
    assert_fails_only::<K>(&scratch.0, cell, "wells");
}

fn body_on_another_net<K: Kit>(fresh: Fresh) {
    for device in ["xm1", "xm2"] {
        let (scratch, cell) = fresh();
        edit_token(&scratch.0, cell, device, BODY, |_| "iin".into());
        assert_fails_only::<K>(&scratch.0, cell, "wells");
    }
}

/// Either device netlisted with the model of the other polarity.
fn model_of_the_other_polarity<K: Kit>(fresh: Fresh) {
    for device in ["xm1", "xm2"] {
        let (scratch, cell) = fresh();
        edit_token(&scratch.0, cell, device, MODEL, |model| {
            if model == K::NMOS.model() { K::PMOS.model() } else { K::NMOS.model() }.to_string()
        });
        assert_fails_only::<K>(&scratch.0, cell, "wells");
    }
}

fn unknown_or_missing_model<K: Kit>(fresh: Fresh) {
    let other_kit = if K::NAME == Sky130::NAME { Sg13g2::NMOS.model() } else { Sky130::NMOS.model() };
    type Change<'a> = &'a dyn Fn(&str) -> String;
    let cases: [(Change, &str); 3] =
        [(&|_| other_kit.to_string(), "unknown model"), (&|model| format!("{model}x"), "unknown model"), (&|_| String::new(), "nets")];
    for (change, words) in cases {
        let (scratch, cell) = fresh();
        edit_token(&scratch.0, cell, "xm2", MODEL, change);
        assert_garbled::<K>(&scratch.0, cell, ".spice", words);
    }
}

scenario!(pmos_without_nwell, P1X1, "simple_mirror_p1x1");
scenario!(nwell_edge_at_the_pmos_gates, P1X1, "simple_mirror_p1x1");
scenario!(nwell_edge_at_the_nmos_gates, N1X1, "simple_mirror_n1x1");
scenario!(nmos_in_nwell, N1X4, "simple_mirror_n1x4");
scenario!(body_on_another_net, N1X1, "simple_mirror_n1x1");
scenario!(pmos_body_on_another_net = body_on_another_net, P1X1, "simple_mirror_p1x1");
scenario!(model_of_the_other_polarity, N1X1, "simple_mirror_n1x1");
scenario!(pmos_model_of_the_other_polarity = model_of_the_other_polarity, P1X1, "simple_mirror_p1x1");
scenario!(unknown_or_missing_model, N1X1, "simple_mirror_n1x1");

// members of one matched group in several rows

fn two_rows(cell: &'static str, rows: &'static [Row]) -> Mirror {
    Mirror { cell, rows, ..N1X1 }
}

/// xm1 wholly in one row and xm2 wholly in the other, each row with its dummies, inside one ring.
fn members_in_separate_rows<K: Kit>() {
    let mirror = two_rows("synthetic_apart", &[Row { pairs: "aa", ..ABBA }, Row { pairs: "bb", ..ABBA }]);
    let (scratch, cell) = mirror.fresh::<K>();
    assert_fails_only::<K>(&scratch.0, cell, "centroids");
}

/// Each member split evenly over both rows.
fn members_shared_by_two_rows<K: Kit>() {
    let mirror = two_rows("synthetic_shared", &[Row { pairs: "ab", ..ABBA }, Row { pairs: "ba", ..ABBA }]);
    let (scratch, cell) = mirror.fresh::<K>();
    assert_passes::<K>(&scratch.0, cell);

    let mirror = two_rows("synthetic_uneven", &[Row { pairs: "ab", ..ABBA }, Row { pairs: "bb", ..ABBA }]);
    let (scratch, cell) = mirror.fresh::<K>();
    assert_fails_only::<K>(&scratch.0, cell, "centroids");
}

/// Rows of devices one grid step apart in finger width or length are two groups, not one, in
/// either order.
fn rows_of_other_sizes_stay_apart<K: Kit>() {
    let cases: [&'static [Row]; 4] = [
        &[Row { pairs: "aa", ..ABBA }, Row { pairs: "bb", w: 2005, ..ABBA }],
        &[Row { pairs: "aa", w: 2005, ..ABBA }, Row { pairs: "bb", ..ABBA }],
        &[Row { pairs: "aa", ..ABBA }, Row { pairs: "bb", l: 1005, ..ABBA }],
        &[Row { pairs: "aa", l: 1005, ..ABBA }, Row { pairs: "bb", ..ABBA }],
    ];
    for rows in cases {
        let (scratch, cell) = two_rows("synthetic_sizes", rows).fresh::<K>();
        assert_passes::<K>(&scratch.0, cell);
    }
}

#[test]
fn members_in_separate_rows_fail_centroids() {
    members_in_separate_rows::<Sky130>();
    members_in_separate_rows::<Sg13g2>();
}

#[test]
fn members_shared_by_two_rows_are_compared_together() {
    members_shared_by_two_rows::<Sky130>();
    members_shared_by_two_rows::<Sg13g2>();
}

#[test]
fn rows_of_other_sizes_are_other_groups() {
    rows_of_other_sizes_stay_apart::<Sky130>();
    rows_of_other_sizes_stay_apart::<Sg13g2>();
}

// end dummies of the row's size and pitch

/// The poly rectangle of the first or last gate region of the row, from left to right.
fn end_finger<K: Kit>(elements: &[GdsElement], last: bool) -> usize {
    let found = fingers::<K>(elements);
    if last {
        found[found.len() - 1]
    } else {
        found[0]
    }
}

fn resize(element: &mut GdsElement, change: impl Fn(Rect) -> Rect) {
    let (layer, rect) = rect_of(element).expect("a boundary");
    *element = boundary(layer, &change(rect));
}

/// Every change applied to either end dummy in turn must fail dummies alone.
fn each_end_dummy_changed<K: Kit>(fresh: Fresh, changes: &[fn(Rect) -> Rect]) {
    for last in [false, true] {
        for change in changes {
            let (scratch, cell) = fresh();
            edit_gds(&scratch.0, cell, |elements| {
                let index = end_finger::<K>(elements, last);
                resize(&mut elements[index], change);
            });
            assert_fails_only::<K>(&scratch.0, cell, "dummies");
        }
    }
}

/// Either end dummy one grid step off the row's finger pitch, outwards or inwards.
fn dummy_off_pitch<K: Kit>(fresh: Fresh) {
    each_end_dummy_changed::<K>(fresh, &[|rect| rect.shift(5, 0), |rect| rect.shift(-5, 0)]);
}

/// Either end dummy one grid step longer or shorter on one side, or on both sides with its
/// centre kept.
fn dummy_of_another_length<K: Kit>(fresh: Fresh) {
    each_end_dummy_changed::<K>(
        fresh,
        &[
            |rect| Rect::new(rect.x0, rect.y0, rect.x1 + 5, rect.y1),
            |rect| Rect::new(rect.x0, rect.y0, rect.x1 - 5, rect.y1),
            |rect| Rect::new(rect.x0 - 5, rect.y0, rect.x1 + 5, rect.y1),
            |rect| Rect::new(rect.x0 + 5, rect.y0, rect.x1 - 5, rect.y1),
        ],
    );
}

/// The diffusion of the row moved down by `dy` under each finger of `changes`, from halfway
/// along the piece before it to halfway along the piece after it, or to the end of the row.
/// Consecutive fingers only.
fn reshape_under_fingers<K: Kit>(dir: &Path, cell: &str, changes: &[(usize, i64)]) {
    edit_gds(dir, cell, |elements| {
        let poly: Vec<Rect> = fingers::<K>(elements).iter().map(|index| rect_of(&elements[*index]).unwrap().1).collect();
        let diff = K::layers().diff;
        let index = elements
            .iter()
            .position(
                |element| matches!(rect_of(element), Some((layer, rect)) if layer == diff && rect.intersect(&poly[changes[0].0]).is_some()),
            )
            .expect("diffusion under the finger");
        let (_, row) = rect_of(&elements[index]).unwrap();
        let middle = |left: &Rect, right: &Rect| (left.x1 + right.x0) / 2 / 5 * 5;
        let mut x = row.x0;
        let mut parts = Vec::new();
        for (finger, dy) in changes {
            let from = if *finger == 0 { row.x0 } else { middle(&poly[finger - 1], &poly[*finger]) };
            let to = if *finger == poly.len() - 1 { row.x1 } else { middle(&poly[*finger], &poly[finger + 1]) };
            if from > x {
                parts.push(Rect::new(x, row.y0, from, row.y1));
            }
            parts.push(Rect::new(from, row.y0 - dy, to, row.y1));
            x = to;
        }
        if x < row.x1 {
            parts.push(Rect::new(x, row.y0, row.x1, row.y1));
        }
        elements[index] = boundary(diff, &parts[0]);
        elements.extend(parts[1..].iter().map(|part| boundary(diff, part)));
    });
}

/// The diffusion under either end dummy one grid step narrower or wider than under the fingers,
/// with the step halfway along the source or drain piece next to the dummy.
fn dummy_of_another_width<K: Kit>(fresh: Fresh) {
    for last in [false, true] {
        for dy in [0, 5, -5] {
            let (scratch, cell) = fresh();
            let count = fingers::<K>(&GdsLibrary::load(scratch.0.join(format!("{cell}.gds"))).unwrap().structs[0].elems).len();
            reshape_under_fingers::<K>(&scratch.0, cell, &[(if last { count - 1 } else { 0 }, dy)]);
            match dy {
                0 => assert_passes::<K>(&scratch.0, cell),
                _ => assert_fails_only::<K>(&scratch.0, cell, "dummies"),
            }
        }
    }
}

scenario!(dummy_off_pitch, N1X1, "simple_mirror_n1x1");
scenario!(dummy_of_another_length, N1X4, "simple_mirror_n1x4");
scenario!(dummy_of_another_width, N1X1, "simple_mirror_n1x1");
scenario!(pmos_dummy_of_another_width = dummy_of_another_width, P1X1, "simple_mirror_p1x1");

// parallel instances

/// Replaces the line of `device` by the lines `make` writes from it.
fn split_device(dir: &Path, cell: &str, device: &str, make: impl Fn(&[&str]) -> Vec<String>) {
    edit_text(dir, &format!("{cell}.spice"), |text| {
        let mut lines = Vec::new();
        for line in text.lines() {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            match tokens.first() {
                Some(name) if *name == device => lines.extend(make(&tokens)),
                _ => lines.push(line.to_string()),
            }
        }
        lines.join("\n") + "\n"
    });
}

/// The instance line of `tokens` renamed, with `fingers` of its fingers and `l` changed by `dl`.
fn part<K: Kit>(tokens: &[&str], name: &str, fingers: i64, dl: i64, swap: bool) -> String {
    let value = |key: &str| tokens.iter().find_map(|token| token.strip_prefix(&format!("{key}="))).unwrap().to_string();
    let (w, l, count) = (
        K::parse_spice_length(&value("w")).unwrap(),
        K::parse_spice_length(&value("l")).unwrap(),
        value(K::FINGER_KEY).parse::<i64>().unwrap(),
    );
    let (drain, source) = if swap { (tokens[3], tokens[1]) } else { (tokens[1], tokens[3]) };
    format!(
        "{name} {drain} {} {source} {} {} w={} l={} {}={fingers}",
        tokens[2],
        tokens[4],
        tokens[5],
        K::spice_length(w / count * fingers),
        K::spice_length(l + dl),
        K::FINGER_KEY
    )
}

/// xm2 written as two parallel instances with identical terminals, split evenly or not, in both
/// orders and with drain and source swapped on one of them.
fn device_split_in_parallel<K: Kit>(fresh: Fresh) {
    for device in ["xm1", "xm2"] {
        let (scratch, cell) = fresh();
        let count = fs::read_to_string(scratch.0.join(format!("{cell}.spice")))
            .unwrap()
            .lines()
            .find(|line| line.starts_with(&format!("{device} ")))
            .and_then(|line| {
                line.split_whitespace().find_map(|token| token.strip_prefix(&format!("{}=", K::FINGER_KEY))?.parse::<i64>().ok())
            })
            .unwrap();
        for (first, swap) in [(count / 2, false), (1, false), (count - 1, false), (1, true)] {
            let (scratch, cell) = fresh();
            split_device(&scratch.0, cell, device, |tokens| {
                vec![
                    part::<K>(tokens, &format!("{device}a"), first, 0, false),
                    part::<K>(tokens, &format!("{device}b"), count - first, 0, swap),
                ]
            });
            assert_passes::<K>(&scratch.0, cell);
        }
    }
}

/// Parallel parts that add up to one finger more or less than is drawn, or that differ in length
/// or finger width, fail sizes.
fn parallel_parts_that_do_not_add_up<K: Kit>(fresh: Fresh) {
    for (second, dl) in [(7, 0), (5, 0), (6, 5), (6, -5)] {
        let (scratch, cell) = fresh();
        split_device(&scratch.0, cell, "xm2", |tokens| {
            vec![part::<K>(tokens, "xm2a", 2, 0, false), part::<K>(tokens, "xm2b", second, dl, false)]
        });
        assert_fails_only::<K>(&scratch.0, cell, "sizes");
    }

    // 3 um fingers on one part and 2 um on the other, 16 um and eight fingers in all
    let (scratch, cell) = fresh();
    split_device(&scratch.0, cell, "xm2", |tokens| {
        let wider = part::<K>(tokens, "xm2a", 2, 0, false)
            .replace(&format!("w={}", K::spice_length(4000)), &format!("w={}", K::spice_length(6000)));
        let narrower = part::<K>(tokens, "xm2b", 6, 0, false)
            .replace(&format!("w={}", K::spice_length(12000)), &format!("w={}", K::spice_length(10000)));
        vec![wider, narrower]
    });
    assert_fails_only::<K>(&scratch.0, cell, "sizes");
}

/// xm2 written as two parallel instances on identical terminals, one per row, that differ in
/// length or finger width by one grid step. The drawn fingers tell them apart, in either order.
#[test]
fn parallel_instances_of_other_sizes_are_told_apart() {
    fn case<K: Kit>(rows: &'static [Row], swap: bool) {
        let (scratch, cell) = Mirror { cell: "synthetic_parallel", rows, ..N1X1 }.fresh::<K>();
        let line = |name: &str, row: &Row| {
            let (w, l) = (K::spice_length(4 * row.w), K::spice_length(row.l));
            format!("{name} iout iin vss vss {} w={w} l={l} {}=4", K::NMOS.model(), K::FINGER_KEY)
        };
        let mut lines = vec![line("xm2a", &rows[0]), line("xm2b", &rows[1])];
        if swap {
            lines.reverse();
        }
        split_device(&scratch.0, cell, "xm2", |_| lines.clone());
        assert_passes::<K>(&scratch.0, cell);
    }
    let cases: [&'static [Row]; 2] = [&[ABBA, Row { pairs: "bb", l: 1005, ..ABBA }], &[ABBA, Row { pairs: "bb", w: 2005, ..ABBA }]];
    for rows in cases {
        for swap in [false, true] {
            case::<Sky130>(rows, swap);
            case::<Sg13g2>(rows, swap);
        }
    }
}

scenario!(device_split_in_parallel, N1X4, "simple_mirror_n1x4");
scenario!(parallel_parts_that_do_not_add_up, N1X4, "simple_mirror_n1x4");

// opens

/// The cut layers that join the metal of pin `pin` to what lies under it: every via1 or
/// local-interconnect via under a metal shape of the pin's conductor, from left to right.
fn cuts_under_pin<K: Kit>(elements: &[GdsElement], pin: &str) -> Vec<usize> {
    let layers = K::layers();
    let index = labels(elements, pin)[0];
    let GdsElement::GdsTextElem(label) = &elements[index] else { unreachable!() };
    let drawing = layers.routing.iter().find(|routing| routing.label == (label.layer, label.texttype)).unwrap().drawing;
    let metal: Vec<Rect> = elements.iter().filter_map(rect_of).filter(|(layer, _)| *layer == drawing).map(|(_, rect)| rect).collect();
    let mut conductor: Vec<Rect> = metal.iter().filter(|rect| rect.contains_point(label.xy.x as i64, label.xy.y as i64)).copied().collect();
    loop {
        let more: Vec<Rect> =
            metal.iter().filter(|rect| !conductor.contains(rect) && conductor.iter().any(|piece| piece.touches(rect))).copied().collect();
        if more.is_empty() {
            break;
        }
        conductor.extend(more);
    }
    let cut_layers = [Some(layers.via1), layers.local_via];
    let mut found: Vec<(i64, usize)> = (0..elements.len())
        .filter_map(|index| Some((index, rect_of(&elements[index])?)))
        .filter(|(_, (layer, rect))| cut_layers.contains(&Some(*layer)) && conductor.iter().any(|piece| piece.intersect(rect).is_some()))
        .map(|(index, (_, rect))| (rect.x0, index))
        .collect();
    found.sort();
    found.into_iter().map(|(_, index)| index).collect()
}

/// The leftmost cut between iout and an xm2 drain removed, so that drain floats.
fn drain_cut_off<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    edit_gds(&scratch.0, cell, |elements| {
        let index = cuts_under_pin::<K>(elements, "iout")[0];
        elements.remove(index);
    });
    let report = run::<K>(&scratch.0, cell);
    assert_eq!(failing(&report), ["opens"], "{cell}: {:#?}", report.failed);
    assert!(report.failed[0].detail.contains("drain of xm2") && report.failed[0].detail.contains("iout"), "{:#?}", report.failed);
}

/// The first device finger ending on the edge of the gate strap passes, one grid step short of
/// it fails.
fn finger_cut_off_its_gate<K: Kit>(fresh: Fresh) {
    for (gap, passes) in [(0, true), (5, false)] {
        let (scratch, cell) = fresh();
        edit_gds(&scratch.0, cell, |elements| {
            let index = fingers::<K>(elements)[1];
            let (_, finger) = rect_of(&elements[index]).unwrap();
            let poly = K::layers().poly;
            let strap = elements
                .iter()
                .filter_map(rect_of)
                .filter(|(layer, rect)| *layer == poly && rect.width() > finger.width() && rect.touches(&finger))
                .map(|(_, rect)| rect)
                .next()
                .expect("a gate strap");
            resize(&mut elements[index], |rect| Rect::new(rect.x0, rect.y0, rect.x1, strap.y0 - gap));
        });
        if passes {
            assert_passes::<K>(&scratch.0, cell);
            continue;
        }
        let report = run::<K>(&scratch.0, cell);
        assert_eq!(failing(&report), ["opens"], "{cell}: {:#?}", report.failed);
        assert!(report.failed[0].detail.contains("gate of xm2") && report.failed[0].detail.contains("iin"), "{:#?}", report.failed);
    }
}

/// The cut between iin and the first xm1 drain of the synthetic row removed, so the open is on
/// the other device of the pair.
#[test]
fn input_drain_cut_off() {
    fn case<K: Kit>() {
        let (scratch, cell) = N1X1.fresh::<K>();
        let centre = PIECE / 2 + 2 * (ABBA.l + PIECE);
        edit_gds(&scratch.0, cell, |elements| {
            let cuts = cuts_under_pin::<K>(elements, "iin");
            let index = cuts.into_iter().find(|index| rect_of(&elements[*index]).unwrap().1.centre2().0 == 2 * centre).unwrap();
            elements.remove(index);
        });
        let report = run::<K>(&scratch.0, cell);
        assert_eq!(failing(&report), ["opens"], "{:#?}", report.failed);
        assert!(report.failed[0].detail.contains("drain of xm1") && report.failed[0].detail.contains("iin"), "{:#?}", report.failed);
    }
    case::<Sky130>();
    case::<Sg13g2>();
}

/// With a drain of each device cut off, either device could own either piece, so the regions
/// stay strays under sizes instead of being named as opens. The layout must fail either way.
#[test]
fn two_drains_cut_off() {
    fn case<K: Kit>() -> bool {
        let (scratch, cell) = N1X1.fresh::<K>();
        let centre = PIECE / 2 + 2 * (ABBA.l + PIECE);
        edit_gds(&scratch.0, cell, |elements| {
            let input = cuts_under_pin::<K>(elements, "iin");
            let input = input.into_iter().find(|index| rect_of(&elements[*index]).unwrap().1.centre2().0 == 2 * centre).unwrap();
            let output = cuts_under_pin::<K>(elements, "iout")[0];
            elements.remove(input.max(output));
            elements.remove(input.min(output));
        });
        let report = run::<K>(&scratch.0, cell);
        assert!(!report.ok(), "{cell} with two drains cut off passes");
        let named = |words: &str| report.failed.iter().any(|finding| finding.invariant == "opens" && finding.detail.contains(words));
        failing(&report) == ["opens"] && named("drain of xm1") && named("drain of xm2")
    }
    listed_miss("two_drains_cut_off", case::<Sky130>() && case::<Sg13g2>());
}

scenario!(drain_cut_off, N1X1, "simple_mirror_n1x1");
scenario!(finger_cut_off_its_gate, N1X4, "simple_mirror_n1x4");

// tap shapes besides the ring

/// The ring's left side and the device diffusion nearest to it.
fn left_gap<K: Kit>(elements: &[GdsElement]) -> (Rect, Rect, Rect, Rect) {
    let diffusion = device_diffusion::<K>(elements);
    let tap = K::layers().tap;
    let taps: Vec<Rect> = elements
        .iter()
        .filter_map(rect_of)
        .filter(|(layer, rect)| *layer == tap && !diffusion.contains(rect))
        .map(|(_, rect)| rect)
        .collect();
    let left = *taps.iter().filter(|rect| rect.height() > rect.width()).min_by_key(|rect| rect.x0).unwrap();
    let bottom = *taps.iter().filter(|rect| rect.width() > rect.height()).min_by_key(|rect| rect.y0).unwrap();
    let top = *taps.iter().filter(|rect| rect.width() > rect.height()).max_by_key(|rect| rect.y1).unwrap();
    let first = *diffusion.iter().min_by_key(|rect| rect.x0).unwrap();
    (left, bottom, top, first)
}

/// A vertical tap strip in the gap between the ring's left side and the diffusion, from
/// `low` above the ring's bottom side to `high` below its top side.
fn add_tap_strip<K: Kit>(dir: &Path, cell: &str, low: i64, high: i64) {
    edit_gds(dir, cell, |elements| {
        let (left, bottom, top, first) = left_gap::<K>(elements);
        let third = (first.x0 - left.x1) / 3 / 5 * 5;
        let strip = Rect::new(left.x1 + third, bottom.y1 + low, first.x0 - third, top.y0 - high);
        elements.push(boundary(K::layers().tap, &strip));
    });
}

/// A strip inside the ring, free of it by one grid step or joined to it at one or both ends.
fn tap_strip_inside_the_ring<K: Kit>(fresh: Fresh) {
    for (low, high) in [(5, 5), (0, 5), (5, 0), (0, 0)] {
        let (scratch, cell) = fresh();
        add_tap_strip::<K>(&scratch.0, cell, low, high);
        assert_passes::<K>(&scratch.0, cell);
    }
}

/// A strip outside the ring passes where it touches the ring and fails one grid step away.
fn tap_strip_outside_the_ring<K: Kit>(fresh: Fresh) {
    for (gap, passes) in [(0, true), (5, false)] {
        let (scratch, cell) = fresh();
        edit_gds(&scratch.0, cell, |elements| {
            let (left, ..) = left_gap::<K>(elements);
            let strip = Rect::new(left.x0 - gap - left.width(), left.y0, left.x0 - gap, left.y1);
            elements.push(boundary(K::layers().tap, &strip));
        });
        match passes {
            true => assert_passes::<K>(&scratch.0, cell),
            false => assert_fails_only::<K>(&scratch.0, cell, "ring"),
        }
    }
}

scenario!(tap_strip_inside_the_ring, N1X1, "simple_mirror_n1x1");
scenario!(pmos_tap_strip_inside_the_ring = tap_strip_inside_the_ring, P1X1, "simple_mirror_p1x1");
scenario!(tap_strip_outside_the_ring, N1X4, "simple_mirror_n1x4");

// diffusion and taps on one layer

/// A poly strip across the ring's bottom side, clear of the device diffusion. On a kit that draws
/// taps and diffusion on one layer the crossed ring is device diffusion, so the check must fail;
/// elsewhere poly over a tap is no transistor and is left to DRC.
fn poly_across_the_ring<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    edit_gds(&scratch.0, cell, |elements| {
        let (left, bottom, _, first) = left_gap::<K>(elements);
        let third = (first.x0 - left.x1) / 3 / 5 * 5;
        let strip = Rect::new(left.x1 + third, bottom.y0 - 200, first.x0 - third, bottom.y1 + 100);
        elements.push(boundary(K::layers().poly, &strip));
    });
    let layers = K::layers();
    if layers.diff == layers.tap {
        let report = run::<K>(&scratch.0, cell);
        assert!(report.fails("ring") && !report.ok(), "{:#?}", report.failed);
    } else {
        assert_passes::<K>(&scratch.0, cell);
    }
}

/// A tap butted against the rail end of the row. On a kit with one layer for both it is part of
/// the source piece, elsewhere a tap inside the ring, and the check passes either way.
fn tap_butted_to_the_row<K: Kit>(fresh: Fresh) {
    let (scratch, cell) = fresh();
    edit_gds(&scratch.0, cell, |elements| {
        let (left, _, _, first) = left_gap::<K>(elements);
        let third = (first.x0 - left.x1) / 3 / 5 * 5;
        let butted = Rect::new(first.x0 - third, first.y0, first.x0, first.y1);
        elements.push(boundary(K::layers().tap, &butted));
    });
    assert_passes::<K>(&scratch.0, cell);
}

scenario!(poly_across_the_ring, N1X1, "simple_mirror_n1x1");
scenario!(tap_butted_to_the_row, N1X1, "simple_mirror_n1x1");

// fingers of one device

/// Two neighbouring fingers of xm1, one a grid step wider and one a grid step narrower in either
/// order, keep the total width and still fail sizes. The split alone passes.
fn fingers_of_unequal_width<K: Kit>(fresh: Fresh) {
    for (first, second, passes) in [(0, 0, true), (5, -5, false), (-5, 5, false)] {
        let (scratch, cell) = fresh();
        reshape_under_fingers::<K>(&scratch.0, cell, &[(1, first), (2, second)]);
        match passes {
            true => assert_passes::<K>(&scratch.0, cell),
            false => assert_fails_only::<K>(&scratch.0, cell, "sizes"),
        }
    }
}

scenario!(fingers_of_unequal_width, N1X1, "simple_mirror_n1x1");

// the binary

fn check_command<K: Kit>(dir: &Path, cell: &str) -> (bool, String) {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_lazymirror"))
        .args(["check", cell, "--kit", K::NAME, "--dir"])
        .arg(dir)
        .output()
        .expect("lazymirror runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

type Mutation<'a> = (&'a str, &'a dyn Fn(&Path, &str));

fn binary_exits_non_zero_on_every_failure<K: Kit>() {
    for cell in BUILT {
        let (scratch, cell) = built::<K>(cell);
        let (success, text) = check_command::<K>(&scratch.0, cell);
        assert!(success, "{text}");
    }

    let fresh = || built::<K>("simple_mirror_n1x4");
    let mutations: [Mutation; 11] = [
        ("FAIL ring", &remove_top_ring_side::<K>),
        ("FAIL dummies", &remove_first_dummy::<K>),
        ("FAIL centroids", &|dir, cell| shift_finger::<K>(dir, cell, 1, 5)),
        ("FAIL sizes", &|dir, cell| edit_param(dir, cell, "xm2", K::FINGER_KEY, |value| (value.parse::<i64>().unwrap() + 1).to_string())),
        ("FAIL pins", &swap_lef_pins),
        ("FAIL pins", &swap_spice_pins),
        ("FAIL wells", &|dir, cell| edit_token(dir, cell, "xm2", BODY, |_| "iin".into())),
        ("FAIL opens", &|dir, cell| {
            edit_gds(dir, cell, |elements| {
                let index = cuts_under_pin::<K>(elements, "iout")[0];
                elements.remove(index);
            })
        }),
        ("is missing", &|dir, cell| fs::remove_file(dir.join(format!("{cell}.gds"))).unwrap()),
        ("GDS reader", &|dir, cell| fs::write(dir.join(format!("{cell}.gds")), b"garbage").unwrap()),
        ("LEF reader", &|dir, cell| edit_text(dir, &format!("{cell}.lef"), |text| text[..text.len() / 2].to_string())),
    ];
    for (expected, mutate) in mutations {
        let (scratch, cell) = fresh();
        mutate(&scratch.0, cell);
        let (success, text) = check_command::<K>(&scratch.0, cell);
        assert!(!success && text.contains(expected), "{expected}: {text}");
    }
}

#[test]
fn binary_exits_non_zero_on_every_failure_sky130() {
    binary_exits_non_zero_on_every_failure::<Sky130>();
}

#[test]
fn binary_exits_non_zero_on_every_failure_sg13g2() {
    binary_exits_non_zero_on_every_failure::<Sg13g2>();
}

// the cascode and regulated mirrors: rows of islands, netlist dummies and a well ring

/// The fingers over the diffusion whose gate regions are widest, from left to right, which in
/// a cascode mirror is the upper row.
fn widest_fingers<K: Kit>(elements: &[GdsElement]) -> Vec<usize> {
    let layers = K::layers();
    let all = fingers::<K>(elements);
    let poly: Vec<Rect> = all.iter().map(|index| rect_of(&elements[*index]).unwrap().1).collect();
    let diffusion: Vec<Rect> = elements
        .iter()
        .filter_map(rect_of)
        .filter(|(layer, rect)| *layer == layers.diff && poly.iter().any(|finger| finger.intersect(rect).is_some()))
        .map(|(_, rect)| rect)
        .collect();
    let tallest = diffusion.iter().map(|rect| rect.height()).max().expect("diffusion under fingers");
    let upper: Vec<&Rect> = diffusion.iter().filter(|rect| rect.height() == tallest).collect();
    all.into_iter().zip(poly).filter(|(_, finger)| upper.iter().any(|diff| diff.intersect(finger).is_some())).map(|(index, _)| index).collect()
}

fn cascode_dummy_removed<K: Kit>() {
    for last in [false, true] {
        let (scratch, cell) = built::<K>("cascode_mirror_n1x1");
        edit_gds(&scratch.0, cell, |elements| {
            let found = widest_fingers::<K>(elements);
            elements.remove(if last { found[found.len() - 1] } else { found[0] });
        });
        let report = run::<K>(&scratch.0, cell);
        assert!(report.fails("dummies") && report.fails("sizes"), "{:#?}", report.failed);
        assert!(report.failed.iter().any(|finding| finding.detail.contains("xd1 has 3 gate regions")), "{:#?}", report.failed);
    }
}

fn cascode_upper_finger_one_step_off<K: Kit>() {
    let (scratch, cell) = built::<K>("cascode_mirror_n1x1");
    edit_gds(&scratch.0, cell, |elements| {
        let index = widest_fingers::<K>(elements)[3];
        shift(&mut elements[index], 5);
    });
    assert_fails_only::<K>(&scratch.0, cell, "centroids");
}

/// A netlist dummy must have its channel shorted and its gate on a supply.
fn netlist_dummy_not_tied_off<K: Kit>() {
    let (scratch, cell) = built::<K>("cascode_mirror_n1x1");
    edit_device(&scratch.0, cell, "xd1", |tokens| tokens[2] = "iin".into());
    let report = run::<K>(&scratch.0, cell);
    assert!(report.fails("sizes") && report.fails("dummies"), "{:#?}", report.failed);

    let (scratch, cell) = built::<K>("cascode_mirror_n1x1");
    edit_device(&scratch.0, cell, "xd2", |tokens| tokens[3] = "mid_in".into());
    let report = run::<K>(&scratch.0, cell);
    assert!(report.fails("sizes") && report.fails("dummies"), "{:#?}", report.failed);
}

/// The PMOS pair's own ring in the regulated mirror, with one side removed.
fn well_ring_side_removed<K: Kit>() {
    let (scratch, cell) = built::<K>("regulated_mirror_n1x1");
    let layers = K::layers();
    edit_gds(&scratch.0, cell, |elements| {
        let wells: Vec<Rect> =
            elements.iter().filter_map(rect_of).filter(|(layer, _)| *layer == layers.nwell).map(|(_, rect)| rect).collect();
        let right = (0..elements.len())
            .filter_map(|index| Some((index, rect_of(&elements[index])?)))
            .filter(|(_, (layer, rect))| *layer == layers.tap && rect.height() > rect.width())
            .filter(|(_, (_, rect))| wells.iter().any(|well| well.contains(rect)))
            .max_by_key(|(_, (_, rect))| rect.x1)
            .expect("a well ring");
        elements.remove(right.0);
    });
    let report = run::<K>(&scratch.0, cell);
    assert_eq!(failing(&report), ["ring"], "{:#?}", report.failed);
    assert!(report.failed.iter().all(|finding| finding.detail.starts_with("in the n-well")), "{:#?}", report.failed);
}

#[test]
fn cascode_dummy_removed_fails_sizes_and_dummies() {
    cascode_dummy_removed::<Sky130>();
    cascode_dummy_removed::<Sg13g2>();
}

#[test]
fn cascode_upper_finger_one_step_off_fails_centroids() {
    cascode_upper_finger_one_step_off::<Sky130>();
    cascode_upper_finger_one_step_off::<Sg13g2>();
}

#[test]
fn netlist_dummy_not_tied_off_fails() {
    netlist_dummy_not_tied_off::<Sky130>();
    netlist_dummy_not_tied_off::<Sg13g2>();
}

#[test]
fn well_ring_side_removed_fails_ring() {
    well_ring_side_removed::<Sky130>();
    well_ring_side_removed::<Sg13g2>();
}

// capacitor arrays

const CAP_ARRAYS: [(&str, &[u32], u32); 2] = [("cap_array_1x1", &[1, 1], 2), ("cap_array_1x2x4", &[1, 2, 4], 1)];

/// The units of a built array: each place's slot, its plate, and the area that holds every shape
/// of the unit but the column's tracks.
struct Places {
    slots: Vec<Slot>,
    plates: Vec<Rect>,
    areas: Vec<Rect>,
}

fn places<K: Kit>(elements: &[GdsElement], ratio: &[u32], units: u32) -> Places {
    let layers = K::layers();
    let shapes: Vec<(Layer, Rect)> = elements.iter().filter_map(rect_of).collect();
    let mut plates: Vec<Rect> = shapes.iter().filter(|(layer, _)| *layer == layers.mim.plate).map(|(_, rect)| *rect).collect();
    let columns: Vec<i64> = plates.iter().map(|plate| plate.x0).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    let rows: Vec<i64> = plates.iter().map(|plate| plate.y0).collect::<std::collections::BTreeSet<_>>().into_iter().rev().collect();
    let map = placement(ratio, units).unwrap();
    assert_eq!((rows.len(), columns.len()), (map.len(), map[0].len()), "the plates do not form the placement's grid");
    let (pitch_x, pitch_y) = (columns[1] - columns[0], rows[0] - rows[1]);

    // the bottom-plate metal around a plate reaches furthest above it, and the unit below ends there
    plates.sort_by_key(|plate| (-plate.y0, plate.x0));
    let above = |plate: &Rect| {
        shapes.iter().filter(|(layer, rect)| *layer == layers.mim.bottom && rect.contains(plate)).map(|(_, rect)| rect.y1 - plate.y1).max().unwrap()
    };
    let mut slots = Vec::new();
    let mut areas = Vec::new();
    for plate in &plates {
        let row = rows.iter().position(|y| *y == plate.y0).unwrap();
        let column = columns.iter().position(|x| *x == plate.x0).unwrap();
        slots.push(map[row][column]);
        let margin = above(plate) + 5;
        let half_gap = (pitch_x - plate.width()) / 2;
        areas.push(Rect::new(plate.x0 - half_gap, plate.y1 + margin - pitch_y, plate.x1 + half_gap, plate.y1 + margin));
    }
    Places { slots, plates, areas }
}

fn built_cap<K: Kit>(index: usize) -> (Scratch, &'static str, Places) {
    let (name, ratio, units) = CAP_ARRAYS[index];
    let (scratch, cell) = built::<K>(name);
    let library = GdsLibrary::load(scratch.0.join(format!("{cell}.gds"))).unwrap();
    let places = places::<K>(&library.structs[0].elems, ratio, units);
    (scratch, cell, places)
}

/// Every boundary wholly inside `area`, by index.
fn inside(elements: &[GdsElement], area: &Rect) -> Vec<usize> {
    (0..elements.len()).filter(|&index| rect_of(&elements[index]).is_some_and(|(_, rect)| area.contains(&rect))).collect()
}

fn move_by(element: &mut GdsElement, dx: i64, dy: i64) {
    if let GdsElement::GdsBoundary(shape) = element {
        shape.xy.iter_mut().for_each(|point| {
            point.x += dx as i32;
            point.y += dy as i32;
        });
    }
}

fn cap_dummy_removed<K: Kit>() {
    for index in 0..CAP_ARRAYS.len() {
        // a corner and the middle of the top side
        for pick in [0, 1] {
            let (scratch, cell, places) = built_cap::<K>(index);
            let place = if pick == 0 { 0 } else { 1 };
            assert_eq!(places.slots[place], Slot::Dummy);
            edit_gds(&scratch.0, cell, |elements| {
                let gone = inside(elements, &places.areas[place]);
                assert!(gone.len() > 3, "{cell}: the unit's area holds {} shapes", gone.len());
                for index in gone.into_iter().rev() {
                    elements.remove(index);
                }
            });
            let report = run::<K>(&scratch.0, cell);
            assert_eq!(failing(&report), ["sizes", "dummies"], "{cell}: {:#?}", report.failed);
            assert!(report.failed.iter().any(|finding| finding.detail.contains("the ring of dummy units has no unit")), "{:#?}", report.failed);
        }
    }
}

fn cap_units_swapped<K: Kit>() {
    for index in 0..CAP_ARRAYS.len() {
        let (scratch, cell, places) = built_cap::<K>(index);
        let first = places.slots.iter().position(|slot| *slot == Slot::Member(0)).unwrap();
        let second = places.slots.iter().position(|slot| *slot == Slot::Member(1)).unwrap();
        let (a, b) = (places.plates[first], places.plates[second]);
        let (dx, dy) = (b.x0 - a.x0, b.y0 - a.y0);
        edit_gds(&scratch.0, cell, |elements| {
            let from_first = inside(elements, &places.areas[first]);
            let from_second = inside(elements, &places.areas[second]);
            from_first.iter().for_each(|&index| move_by(&mut elements[index], dx, dy));
            from_second.iter().for_each(|&index| move_by(&mut elements[index], -dx, -dy));
        });
        let report = run::<K>(&scratch.0, cell);
        assert_eq!(failing(&report), ["centroids"], "{cell}: {:#?}", report.failed);
    }
}

fn cap_unit_one_step_smaller<K: Kit>() {
    for index in 0..CAP_ARRAYS.len() {
        for group in [0, 1] {
            let (scratch, cell, places) = built_cap::<K>(index);
            let place = places.slots.iter().position(|slot| *slot == Slot::Member(group)).unwrap();
            let plate = places.plates[place];
            edit_gds(&scratch.0, cell, |elements| {
                let index = (0..elements.len()).find(|&index| rect_of(&elements[index]) == Some((K::layers().mim.plate, plate))).unwrap();
                resize(&mut elements[index], |rect| Rect::new(rect.x0, rect.y0, rect.x1 - 5, rect.y1));
            });
            let report = run::<K>(&scratch.0, cell);
            // the plate's centre moves by half a step as well
            assert_eq!(failing(&report), ["sizes", "centroids"], "{cell}: {:#?}", report.failed);
            assert!(report.failed.iter().any(|finding| finding.detail.contains("is drawn 4.995 x 5 um")), "{:#?}", report.failed);
        }
    }
}

fn cap_views_missing_or_garbled<K: Kit>() {
    for (name, _, _) in CAP_ARRAYS {
        missing_views::<K>(&|| built::<K>(name));
        garbled_gds::<K>(&|| built::<K>(name));
        let cases: [(&dyn Fn(String) -> String, &str); 4] = [
            (&|text| text.replacen("xc0_0 top b0 ", "xc0_0 top ", 1), "a MIM capacitor has its top and bottom plates"),
            (&|text| text.replacen(" w=", " m=2 w=", 1), "unknown parameter m=2"),
            (&|text| text.replacen(" l=", " l=five", 1), "is not a length"),
            (&|text| text.replacen(&format!(" {} ", K::MIM), " nokit_cap ", 1), "2 nets and the unknown model nokit_cap"),
        ];
        for (edit, words) in cases {
            let (scratch, cell) = built::<K>(name);
            edit_text(&scratch.0, &format!("{cell}.spice"), edit);
            assert_garbled::<K>(&scratch.0, cell, ".spice", words);
        }
    }
}

#[test]
fn cap_dummy_removed_fails_sizes_and_dummies() {
    cap_dummy_removed::<Sky130>();
    cap_dummy_removed::<Sg13g2>();
}

#[test]
fn cap_units_of_two_groups_swapped_fail_centroids() {
    cap_units_swapped::<Sky130>();
    cap_units_swapped::<Sg13g2>();
}

#[test]
fn cap_unit_one_grid_step_smaller_fails_sizes() {
    cap_unit_one_step_smaller::<Sky130>();
    cap_unit_one_step_smaller::<Sg13g2>();
}

#[test]
fn cap_views_missing_or_garbled_fail() {
    cap_views_missing_or_garbled::<Sky130>();
    cap_views_missing_or_garbled::<Sg13g2>();
}
