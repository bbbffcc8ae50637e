use crate::block::{Block, Region};
use crate::error::{Error, Result, fail};
use crate::table::Polarity;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

// SKY130 GDS LAYERS
pub const MET1: (i16, i16) = (68, 20);
pub const MET1_LABEL: (i16, i16) = (68, 5);
pub const VIA1: (i16, i16) = (68, 44);
pub const MET2: (i16, i16) = (69, 20);
pub const MET2_LABEL: (i16, i16) = (69, 5);
pub const MET2_PIN: (i16, i16) = (69, 16);
pub const BOUNDARY: (i16, i16) = (235, 4);

// ROUTING RULES
const STUB_WIDTH: i32 = 260; // met1 wide enough to enclose via1 by 55 on each side
const VIA_SIZE: i32 = 150;
const VIA_END_ENCLOSURE: i32 = 85;
const TRACK_WIDTH: i32 = 260;
const TRACK_PITCH: i32 = 480;
const CHANNEL_CLEARANCE: i32 = 400; // cells carry no met2, so only the stubs' ends matter

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    fn points(&self) -> Vec<GdsPoint> {
        GdsPoint::vec(&[
            (self.x0, self.y0),
            (self.x1, self.y0),
            (self.x1, self.y1),
            (self.x0, self.y1),
            (self.x0, self.y0),
        ])
    }
}

// Abutment box and met1 labels, in the cell's own nm
#[derive(Debug, Clone)]
pub struct UnitCell {
    pub name: String,
    pub bound: Rect,
    pub labels: Vec<(String, GdsPoint)>,
}

impl UnitCell {
    pub fn label(&self, text: &str) -> Result<GdsPoint> {
        let mut found = self.labels.iter().filter(|(name, _)| name == text);
        let first = found
            .next()
            .ok_or_else(|| Error(format!("cell {} has no met1 label '{}'", self.name, text)))?;
        if found.next().is_some() {
            return fail(format!("cell {} has more than one met1 label '{}'", self.name, text));
        }
        Ok(first.1.clone())
    }
}

pub struct CellLibrary {
    pub cells: BTreeMap<String, UnitCell>,
    structs: Vec<GdsStruct>,
}

fn bounding(points: &[GdsPoint]) -> Option<Rect> {
    let xs = points.iter().map(|p| p.x);
    let ys = points.iter().map(|p| p.y);
    Some(Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
}

impl CellLibrary {
    pub fn new() -> CellLibrary {
        CellLibrary {
            cells: BTreeMap::new(),
            structs: Vec::new(),
        }
    }

    pub fn read(&mut self, directory: &Path, name: &str) -> Result<&UnitCell> {
        let path = directory.join(format!("{}.gds", name));
        if !path.is_file() {
            return fail(format!(
                "{}: unit cell is missing (run the Magic cell scripts first)",
                path.display()
            ));
        }
        let library = GdsLibrary::load(&path)
            .map_err(|error| Error(format!("{}: cannot read GDS: {:?}", path.display(), error)))?;
        if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
            return fail(format!(
                "{}: database unit is {} m, expected 1 nm",
                path.display(),
                library.units.db_unit()
            ));
        }
        let top = library
            .structs
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| Error(format!("{}: holds no cell named {}", path.display(), name)))?;

        let mut bound = None;
        let mut labels = Vec::new();
        for element in &top.elems {
            match element {
                GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == BOUNDARY => {
                    if bound.is_some() {
                        return fail(format!(
                            "{}: cell {} has more than one abutment box",
                            path.display(),
                            name
                        ));
                    }
                    bound = bounding(&b.xy);
                }
                GdsElement::GdsTextElem(t) if (t.layer, t.texttype) == MET1_LABEL => {
                    labels.push((t.string.clone(), t.xy.clone()));
                }
                _ => {}
            }
        }
        let bound = bound.ok_or_else(|| {
            Error(format!(
                "{}: cell {} has no abutment box on 235/4",
                path.display(),
                name
            ))
        })?;

        for strukt in library.structs {
            match self.structs.iter().find(|s| s.name == strukt.name) {
                Some(existing) if existing.elems == strukt.elems => {}
                Some(_) => {
                    return fail(format!(
                        "{}: cell {} differs from one of the same name read earlier",
                        path.display(),
                        strukt.name
                    ));
                }
                None => self.structs.push(strukt),
            }
        }
        self.cells.insert(
            name.to_string(),
            UnitCell {
                name: name.to_string(),
                bound,
                labels,
            },
        );
        Ok(&self.cells[name])
    }

    pub fn get(&self, name: &str) -> Result<&UnitCell> {
        self.cells
            .get(name)
            .ok_or_else(|| Error(format!("unit cell {} was not read", name)))
    }
}

impl Default for CellLibrary {
    fn default() -> Self {
        CellLibrary::new()
    }
}

// 0.15 becomes 0p15 and 1.0 becomes 1p0
pub fn size_tag(value: f64) -> String {
    let mut text = format!("{:.3}", value);
    while text.ends_with('0') && !text.ends_with(".0") {
        text.pop();
    }
    text.replace('.', "p")
}

pub fn finger_cell(polarity: Polarity, w_um: f64, l_um: f64) -> String {
    let kind = match polarity {
        Polarity::N => "nfet",
        Polarity::P => "pfet",
    };
    format!("{}_w{}_l{}", kind, size_tag(w_um), size_tag(l_um))
}

pub fn cell_parameters(block: &Block) -> String {
    let lengths: BTreeSet<String> = block
        .devices
        .iter()
        .map(|d| crate::netlist::format_um(d.l_um))
        .collect();
    let widths: BTreeSet<String> = block
        .devices
        .iter()
        .map(|d| crate::netlist::format_um(d.w_um))
        .collect();
    let count = |region| {
        block
            .devices
            .iter()
            .filter(|d| d.region == region)
            .map(|d| d.fingers)
            .sum::<u32>()
    };
    let mut text = String::from("# Generated by borlet cells from build/sizing.toml.\n");
    text.push_str(&format!(
        "set finger_w {}\n",
        widths.into_iter().collect::<Vec<_>>().join(" ")
    ));
    text.push_str(&format!(
        "set finger_lengths {{{}}}\n",
        lengths.into_iter().collect::<Vec<_>>().join(" ")
    ));
    text.push_str(&format!("set frame_pfets {}\n", count(Region::VcmWell)));
    text.push_str(&format!("set frame_nfets {}\n", count(Region::IsolatedPwell)));
    text
}

// The top of a met1 column, to be joined to its net's track
#[derive(Debug, Clone)]
struct Terminal {
    net: String,
    x: i32,
    y: i32,
}

struct Canvas {
    elements: Vec<GdsElement>,
}

impl Canvas {
    fn rect(&mut self, layer: (i16, i16), r: Rect) {
        self.elements.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: r.points(),
            ..Default::default()
        }));
    }

    fn place(&mut self, cell: &UnitCell, x: i32, y: i32) -> (i32, i32) {
        let dx = x - cell.bound.x0;
        let dy = y - cell.bound.y0;
        self.elements.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.name.clone(),
            xy: GdsPoint::new(dx, dy),
            ..Default::default()
        }));
        (dx, dy)
    }

    fn text(&mut self, layer: (i16, i16), text: &str, x: i32, y: i32) {
        self.elements.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.to_string(),
            layer: layer.0,
            texttype: layer.1,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
    }
}

fn place_finger(
    canvas: &mut Canvas,
    finger: &UnitCell,
    device: &crate::block::Device,
    x: i32,
    y: i32,
    terminals: &mut Vec<Terminal>,
) -> Result<()> {
    let (fx, fy) = canvas.place(finger, x, y);
    for (label, net) in [("S", &device.source), ("G", &device.gate), ("D", &device.drain)] {
        let point = finger.label(label)?;
        terminals.push(Terminal {
            net: net.clone(),
            x: point.x + fx,
            y: point.y + fy,
        });
    }
    Ok(())
}

// One spare strip segment at the left takes the supply strap
fn place_section(
    canvas: &mut Canvas,
    cells: &CellLibrary,
    fingers: &[(&str, &crate::block::Device)],
    strip: &str,
    supply: &str,
    x: i32,
    terminals: &mut Vec<Terminal>,
) -> Result<i32> {
    let strip_cell = cells.get(strip)?;
    let mut cursor = x;
    let (dx, dy) = canvas.place(strip_cell, cursor, 0);
    let rail = strip_cell.label("B")?;
    terminals.push(Terminal {
        net: supply.to_string(),
        x: rail.x + dx,
        y: rail.y + dy,
    });
    cursor += strip_cell.bound.width();

    for (cell_name, device) in fingers {
        let finger = cells.get(cell_name)?;
        if finger.bound.width() != strip_cell.bound.width() {
            return fail(format!(
                "{} and {} differ in width, so the strip does not tile under the fingers",
                finger.name, strip
            ));
        }
        canvas.place(strip_cell, cursor, 0);
        place_finger(canvas, finger, device, cursor, strip_cell.bound.height(), terminals)?;
        cursor += finger.bound.width();
    }
    Ok(cursor)
}

fn fingers_in(block: &Block, region: Region) -> Vec<(String, &crate::block::Device)> {
    let mut list = Vec::new();
    for device in block.devices.iter().filter(|d| d.region == region) {
        for _ in 0..device.fingers {
            list.push((finger_cell(device.polarity, device.w_um, device.l_um), device));
        }
    }
    list
}

// A VDD n-well section, a substrate section and the isolated p-well frame in one row, under a channel of met2 tracks
pub fn tile_switches(block: &Block, directory: &Path) -> Result<GdsLibrary> {
    let mut cells = CellLibrary::new();
    let mut names: BTreeSet<String> = ["ptap_strip", "ntap_strip", "dnw_frame"]
        .iter()
        .map(|s| s.to_string())
        .collect();
    for device in &block.devices {
        names.insert(finger_cell(device.polarity, device.w_um, device.l_um));
    }
    for name in &names {
        cells.read(directory, name)?;
    }

    let mut canvas = Canvas { elements: Vec::new() };
    let mut terminals = Vec::new();

    let vdd_fingers = fingers_in(block, Region::VddWell);
    let sub_fingers = fingers_in(block, Region::Substrate);
    let vdd_list: Vec<(&str, &crate::block::Device)> = vdd_fingers.iter().map(|(n, d)| (n.as_str(), *d)).collect();
    let sub_list: Vec<(&str, &crate::block::Device)> = sub_fingers.iter().map(|(n, d)| (n.as_str(), *d)).collect();

    let geometry = CellGeometry::load(directory)?;
    geometry.check_strips(block)?;
    let mut cursor = place_section(&mut canvas, &cells, &vdd_list, "ntap_strip", "VDD", 0, &mut terminals)?;
    cursor += to_nm(geometry.keepout.vdd_to_substrate);
    cursor = place_section(
        &mut canvas,
        &cells,
        &sub_list,
        "ptap_strip",
        "VSS",
        cursor,
        &mut terminals,
    )?;
    cursor += to_nm(geometry.keepout.substrate_to_frame);

    // FRAME
    let frame = cells.get("dnw_frame")?;
    let frame_x = cursor - frame.bound.x0;
    let frame_y = 0 - frame.bound.y0;
    canvas.elements.push(GdsElement::GdsStructRef(GdsStructRef {
        name: frame.name.clone(),
        xy: GdsPoint::new(frame_x, frame_y),
        ..Default::default()
    }));
    for (label, net) in [("NW", "VCM"), ("PW", "VCM")] {
        let point = frame.label(label)?;
        terminals.push(Terminal {
            net: net.to_string(),
            x: point.x + frame_x,
            y: point.y + frame_y,
        });
    }
    let geometry = geometry.frame;
    let pfets = fingers_in(block, Region::VcmWell);
    let nfets = fingers_in(block, Region::IsolatedPwell);
    if pfets.len() as u32 != geometry.pfets || nfets.len() as u32 != geometry.nfets {
        return fail(format!(
            "dnw_frame was drawn for {} pfet and {} nfet fingers, but the block has {} and {}; redraw the cells",
            geometry.pfets,
            geometry.nfets,
            pfets.len(),
            nfets.len()
        ));
    }
    let mut bay_x = frame_x + to_nm(geometry.pfet_bay[0]);
    let bay_y = frame_y + to_nm(geometry.pfet_bay[1]);
    for (index, (cell_name, device)) in pfets.iter().chain(nfets.iter()).enumerate() {
        let finger = cells.get(cell_name)?;
        if index == pfets.len() {
            bay_x = frame_x + to_nm(geometry.nfet_bay[0]);
        }
        place_finger(&mut canvas, finger, device, bay_x, bay_y, &mut terminals)?;
        bay_x += finger.bound.width();
    }

    // CHANNEL
    let mut top = 0;
    for element in &canvas.elements {
        if let GdsElement::GdsStructRef(r) = element {
            let cell = cells.get(&r.name)?;
            top = top.max(cell.bound.y1 + r.xy.y);
        }
    }
    route_channel(&mut canvas, block, &terminals, top + CHANNEL_CLEARANCE)?;

    let mut library = GdsLibrary::new("borlet");
    library.dates = fixed_dates();
    let mut structs: Vec<GdsStruct> = cells.structs.clone();
    for strukt in structs.iter_mut() {
        strukt.dates = fixed_dates();
        // Unit-cell labels would name nets in the flattened layout; only the top cell labels ports
        strukt.elems.retain(|e| !matches!(e, GdsElement::GdsTextElem(_)));
    }
    library.structs = structs;
    let mut top_cell = GdsStruct::new(block.name.clone());
    top_cell.dates = fixed_dates();
    top_cell.elems = canvas.elements;
    library.structs.push(top_cell);
    Ok(library)
}

pub fn to_nm(um: f64) -> i32 {
    (um * 1000.0).round() as i32
}

// As the Magic script records them in cells.toml
#[derive(Debug, serde::Deserialize)]
struct FrameGeometry {
    pfets: u32,
    nfets: u32,
    pfet_bay: [f64; 2],
    nfet_bay: [f64; 2],
}

// Least spacings between abutment boxes in x
#[derive(Debug, serde::Deserialize)]
struct Keepout {
    vdd_to_substrate: f64,
    substrate_to_frame: f64,
}

#[derive(Debug, serde::Deserialize)]
struct FingerGeometry {
    name: String,
    sd_length: f64,
}

#[derive(Debug)]
struct CellGeometry {
    frame: FrameGeometry,
    keepout: Keepout,
    fingers: Vec<FingerGeometry>,
}

impl CellGeometry {
    fn load(directory: &Path) -> Result<CellGeometry> {
        let path = directory.join("cells.toml");
        let text = std::fs::read_to_string(&path).map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
        let table: toml::Table = text
            .parse()
            .map_err(|error: toml::de::Error| Error(format!("{}: {}", path.display(), error.to_string().trim())))?;
        let part = |name: &str| -> Result<toml::Value> {
            table
                .get(name)
                .cloned()
                .ok_or_else(|| Error(format!("{}: no [{}] table", path.display(), name)))
        };
        let frame = part("frame")?.try_into().map_err(|error: toml::de::Error| {
            Error(format!("{}: [frame]: {}", path.display(), error.to_string().trim()))
        })?;
        let keepout = part("keepout")?.try_into().map_err(|error: toml::de::Error| {
            Error(format!("{}: [keepout]: {}", path.display(), error.to_string().trim()))
        })?;
        let mut fingers = Vec::new();
        for entry in table.get("finger").and_then(|v| v.as_array()).into_iter().flatten() {
            fingers.push(entry.clone().try_into().map_err(|error: toml::de::Error| {
                Error(format!("{}: [[finger]]: {}", path.display(), error.to_string().trim()))
            })?);
        }
        Ok(CellGeometry {
            frame,
            keepout,
            fingers,
        })
    }

    // The netlist's AD, AS, PD and PS come from the sizing's strip, so the drawn strip must be the same
    fn check_strips(&self, block: &Block) -> Result<()> {
        for device in &block.devices {
            let name = finger_cell(device.polarity, device.w_um, device.l_um);
            let Some(finger) = self.fingers.iter().find(|f| f.name == name) else {
                return fail(format!(
                    "cells.toml has no [[finger]] entry for {}; redraw the cells",
                    name
                ));
            };
            if to_nm(finger.sd_length) != to_nm(block.sd_length_um) {
                return fail(format!(
                    "cells.toml: {} is drawn with a {} um source and drain strip, but the netlist gives {} um",
                    name, finger.sd_length, block.sd_length_um
                ));
            }
        }
        Ok(())
    }
}

const METAL_SPACING: i32 = 140;

// Left-edge rule, so nets whose spans leave a spacing between them share a track
pub fn pack_tracks(spans: &[(String, i32, i32)]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by(|&a, &b| spans[a].1.cmp(&spans[b].1).then_with(|| spans[a].0.cmp(&spans[b].0)));
    let mut track_ends: Vec<i32> = Vec::new();
    let mut tracks = vec![0; spans.len()];
    for index in order {
        let (_, left, right) = &spans[index];
        match track_ends.iter().position(|&end| end + METAL_SPACING <= *left) {
            Some(track) => {
                tracks[index] = track;
                track_ends[track] = *right;
            }
            None => {
                tracks[index] = track_ends.len();
                track_ends.push(*right);
            }
        }
    }
    tracks
}

fn route_channel(canvas: &mut Canvas, block: &Block, terminals: &[Terminal], channel_y: i32) -> Result<()> {
    let mut x_seen: BTreeMap<i32, &str> = BTreeMap::new();
    for terminal in terminals {
        if let Some((&x, net)) = x_seen
            .range(terminal.x - STUB_WIDTH - METAL_SPACING + 1..terminal.x + STUB_WIDTH + METAL_SPACING)
            .next()
        {
            return fail(format!(
                "stubs of {} and {} would touch at x = {} nm",
                net, terminal.net, x
            ));
        }
        x_seen.insert(terminal.x, &terminal.net);
    }

    // Each net spans its stubs, with room for the via enclosure at either end
    let reach = VIA_SIZE / 2 + VIA_END_ENCLOSURE;
    let mut spans: Vec<(String, i32, i32)> = Vec::new();
    for port in &block.ports {
        if !terminals.iter().any(|t| &t.net == port) {
            return fail(format!("port {} reaches no device", port));
        }
    }
    for terminal in terminals {
        match spans.iter_mut().find(|(net, _, _)| net == &terminal.net) {
            Some(span) => {
                span.1 = span.1.min(terminal.x - reach - 50);
                span.2 = span.2.max(terminal.x + reach + 50);
            }
            None => spans.push((terminal.net.clone(), terminal.x - reach - 50, terminal.x + reach + 50)),
        }
    }
    let tracks = pack_tracks(&spans);

    for ((net, left, right), track) in spans.iter().zip(tracks) {
        let y = channel_y + TRACK_WIDTH / 2 + track as i32 * TRACK_PITCH;
        for terminal in terminals.iter().filter(|t| &t.net == net) {
            canvas.rect(
                MET1,
                Rect::new(
                    terminal.x - STUB_WIDTH / 2,
                    terminal.y,
                    terminal.x + STUB_WIDTH / 2,
                    y + reach,
                ),
            );
            canvas.rect(
                VIA1,
                Rect::new(
                    terminal.x - VIA_SIZE / 2,
                    y - VIA_SIZE / 2,
                    terminal.x + VIA_SIZE / 2,
                    y + VIA_SIZE / 2,
                ),
            );
        }
        let wire = Rect::new(*left, y - TRACK_WIDTH / 2, *right, y + TRACK_WIDTH / 2);
        canvas.rect(MET2, wire);
        if block.ports.contains(net) {
            canvas.rect(MET2_PIN, wire);
            canvas.text(MET2_LABEL, net, left + reach, y);
        }
    }
    Ok(())
}

// A fixed stamp keeps the written GDS the same from one build to the next
fn fixed_dates() -> GdsDateTimes {
    let start = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .unwrap_or_default();
    GdsDateTimes {
        modified: start,
        accessed: start,
    }
}

pub fn save(library: &GdsLibrary, path: &Path) -> Result<()> {
    let mut bytes = Vec::new();
    library
        .write(&mut bytes)
        .map_err(|error| Error(format!("{}: cannot encode GDS: {:?}", path.display(), error)))?;
    crate::write_atomic(path, &bytes)
}
