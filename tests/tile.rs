mod common;
use borlet::block::switches;
use borlet::tile::{BOUNDARY, CellLibrary, MET1_LABEL, MET2_LABEL, finger_cell, size_tag, tile_switches};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use std::path::{Path, PathBuf};

fn folder(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("borlet-tile-{}-{}", std::process::id(), name));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn rect(layer: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn label(text: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: text.into(),
        layer: MET1_LABEL.0,
        texttype: MET1_LABEL.1,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

// A stand-in cell: an abutment box and its met1 labels, enough for placement and routing
fn write_cell(directory: &Path, name: &str, width: i32, height: i32, labels: &[(&str, i32, i32)], boxed: bool) {
    let mut cell = GdsStruct::new(name);
    if boxed {
        cell.elems.push(rect(BOUNDARY, 0, 0, width, height));
    }
    cell.elems.push(rect((68, 20), 0, 0, width, 100));
    for (text, x, y) in labels {
        cell.elems.push(label(text, *x, *y));
    }
    let mut library = GdsLibrary::new("case");
    library.structs.push(cell);
    library.save(directory.join(format!("{}.gds", name))).unwrap();
}

fn write_cells(directory: &Path, pitch: i32, columns: [i32; 3]) {
    let fingers = [
        ("S", columns[0], 1500),
        ("G", columns[1], 1500),
        ("D", columns[2], 1500),
    ];
    write_cell(
        directory,
        &finger_cell(borlet::table::Polarity::N, 1.0, 0.15),
        pitch,
        1620,
        &fingers,
        true,
    );
    write_cell(
        directory,
        &finger_cell(borlet::table::Polarity::P, 1.0, 0.15),
        pitch,
        1620,
        &fingers,
        true,
    );
    write_cell(directory, "ptap_strip", pitch, 315, &[("B", pitch / 2, 100)], true);
    write_cell(directory, "ntap_strip", pitch, 315, &[("B", pitch / 2, 100)], true);
    write_cell(
        directory,
        "dnw_frame",
        9950,
        5370,
        &[("PW", 4160, 1880), ("NW", 9380, 3260)],
        true,
    );
    std::fs::write(
        directory.join("cells.toml"),
        "[[finger]]\nname = \"nfet_w1p0_l0p15\"\nsd_length = 0.550\n[[finger]]\nname = \"pfet_w1p0_l0p15\"\nsd_length = 0.550\n[frame]\nname = \"dnw_frame\"\npfets = 2\nnfets = 2\npfet_bay = [0.0, 0.0]\nnfet_bay = [4.2, 0.0]\n[keepout]\nvdd_to_substrate = 0.315\nsubstrate_to_frame = 0.135\n",
    )
    .unwrap();
}

fn top_labels(library: &GdsLibrary) -> Vec<String> {
    let top = library.structs.iter().find(|s| s.name == "switches").unwrap();
    top.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) if (t.layer, t.texttype) == MET2_LABEL => Some(t.string.clone()),
            _ => None,
        })
        .collect()
}

#[test]
fn cell_names_carry_their_sizes() {
    assert_eq!(size_tag(0.15), "0p15");
    assert_eq!(size_tag(1.0), "1p0");
    assert_eq!(size_tag(0.18), "0p18");
    assert_eq!(size_tag(2.5), "2p5");
    assert_eq!(finger_cell(borlet::table::Polarity::P, 1.0, 0.15), "pfet_w1p0_l0p15");
}

#[test]
fn every_port_is_labelled_once_in_the_top_cell() {
    let directory = folder("ports");
    write_cells(&directory, 1880, [460, 940, 1420]);
    let library = tile_switches(&switches(&common::sizing()), &directory).unwrap();
    let mut labels = top_labels(&library);
    labels.sort();
    let mut ports: Vec<String> = borlet::block::SWITCH_PORTS.iter().map(|s| s.to_string()).collect();
    ports.sort();
    assert_eq!(labels, ports);
    for strukt in library.structs.iter().filter(|s| s.name != "switches") {
        assert!(
            strukt.elems.iter().all(|e| !matches!(e, GdsElement::GdsTextElem(_))),
            "{} keeps a label",
            strukt.name
        );
    }
}

#[test]
fn stubs_too_close_to_route_are_refused() {
    let directory = folder("close");
    write_cells(&directory, 1880, [460, 859, 1420]);
    let error = tile_switches(&switches(&common::sizing()), &directory).unwrap_err().0;
    assert!(error.contains("would touch"), "{}", error);
    let directory = folder("apart");
    write_cells(&directory, 1880, [460, 860, 1420]);
    assert!(tile_switches(&switches(&common::sizing()), &directory).is_ok());
}

#[test]
fn a_frame_drawn_for_other_counts_is_refused() {
    let directory = folder("frame");
    write_cells(&directory, 1880, [460, 940, 1420]);
    let mut sized = common::sizing();
    sized.switches.throw[4].nfet_fingers = 2;
    let error = tile_switches(&switches(&sized), &directory).unwrap_err().0;
    assert!(error.contains("dnw_frame") && error.contains("redraw"), "{}", error);
}

#[test]
fn cells_without_their_keepouts_are_refused() {
    let directory = folder("keepout");
    write_cells(&directory, 1880, [460, 940, 1420]);
    let path = directory.join("cells.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("substrate_to_frame = 0.135\n", "")).unwrap();
    let error = tile_switches(&switches(&common::sizing()), &directory).unwrap_err().0;
    assert!(error.contains("substrate_to_frame"), "{}", error);
    std::fs::remove_file(&path).unwrap();
    assert!(
        tile_switches(&switches(&common::sizing()), &directory)
            .unwrap_err()
            .0
            .contains("cells.toml")
    );
}

#[test]
fn a_missing_or_unboxed_cell_is_refused() {
    let directory = folder("missing");
    let mut cells = CellLibrary::new();
    let error = cells.read(&directory, "ptap_strip").err().unwrap().0;
    assert!(
        error.contains("ptap_strip.gds") && error.contains("missing"),
        "{}",
        error
    );

    write_cell(&directory, "ptap_strip", 1880, 315, &[("B", 940, 100)], false);
    let error = cells.read(&directory, "ptap_strip").err().unwrap().0;
    assert!(error.contains("abutment box"), "{}", error);

    write_cell(
        &directory,
        "ntap_strip",
        1880,
        315,
        &[("B", 940, 100), ("B", 100, 100)],
        true,
    );
    let cell = cells.read(&directory, "ntap_strip").unwrap();
    assert!(cell.label("B").unwrap_err().0.contains("more than one"));
    assert!(cell.label("S").unwrap_err().0.contains("no met1 label"));

    std::fs::write(directory.join("nfet_w1p0_l0p15.gds"), b"not a GDS file").unwrap();
    assert!(cells.read(&directory, "nfet_w1p0_l0p15").is_err());
}

#[test]
fn nets_share_a_track_only_with_a_spacing_between() {
    use borlet::tile::pack_tracks;
    let apart = vec![("A".to_string(), 0, 1000), ("B".to_string(), 1140, 2000)];
    assert_eq!(pack_tracks(&apart), vec![0, 0]);
    let close = vec![("A".to_string(), 0, 1000), ("B".to_string(), 1139, 2000)];
    assert_eq!(pack_tracks(&close), vec![0, 1]);
    let reversed = vec![("B".to_string(), 1139, 2000), ("A".to_string(), 0, 1000)];
    assert_eq!(pack_tracks(&reversed), vec![1, 0]);
    let three = vec![
        ("A".to_string(), 0, 1000),
        ("B".to_string(), 500, 3000),
        ("C".to_string(), 1200, 1500),
    ];
    assert_eq!(pack_tracks(&three), vec![0, 1, 0]);
}

#[test]
fn a_finger_drawn_with_another_strip_is_refused() {
    let directory = folder("strip");
    write_cells(&directory, 1880, [460, 940, 1420]);
    let mut block = switches(&common::sizing());
    block.sd_length_um = 0.56;
    let error = tile_switches(&block, &directory).unwrap_err().0;
    assert!(
        error.contains("0.55 um source and drain strip") && error.contains("0.56 um"),
        "{}",
        error
    );
    block.sd_length_um = 0.55;
    assert!(tile_switches(&block, &directory).is_ok());

    let path = directory.join("cells.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(
        &path,
        text.replacen("name = \"pfet_w1p0_l0p15\"", "name = \"pfet_w2p0_l0p15\"", 1),
    )
    .unwrap();
    let error = tile_switches(&block, &directory).unwrap_err().0;
    assert!(error.contains("no [[finger]] entry for pfet_w1p0_l0p15"), "{}", error);
}
