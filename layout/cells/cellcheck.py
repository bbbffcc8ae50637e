import os
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
BOUNDARY = (235, 4)
MET1 = (68, 20)
MET1_TEXT = (68, 5)
DBU = 0.001


class CheckError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(root):
        raise CheckError("PDK_ROOT is not set to a PDK folder")
    return root


def nm(value_um):
    return int(round(value_um * 1000))


def load_cells(cell_dir):
    toml_path = os.path.join(cell_dir, "cells.toml")
    if not os.path.isfile(toml_path):
        raise CheckError(f"{toml_path} is missing, run draw.sh first")
    with open(toml_path, "rb") as handle:
        table = tomllib.load(handle)
    layout = db.Layout()
    layout.dbu = DBU
    names = [entry["name"] for entry in table["finger"] + table["strip"]] + [table["frame"]["name"]]
    for name in names:
        path = os.path.join(cell_dir, name + ".gds")
        if not os.path.isfile(path):
            raise CheckError(f"{path} is missing")
        single = db.Layout()
        single.read(path)
        tops = [cell.name for cell in single.top_cells()]
        if tops != [name]:
            raise CheckError(f"{path} has top cells {tops}, expected [{name}]")
        if abs(single.dbu - DBU) > 1e-12:
            raise CheckError(f"{path} has database unit {single.dbu}")
        layout.read(path)
    return table, layout


def shapes_on(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(cell.shapes(index).each())


def abutment_box(layout, name):
    cell = layout.cell(name)
    boxes = [shape.bbox() for shape in shapes_on(layout, cell, BOUNDARY) if shape.is_box() or shape.is_polygon()]
    if len(boxes) != 1:
        raise CheckError(f"{name} has {len(boxes)} shapes on 235/4, expected one")
    return boxes[0]


def met1_labels(layout, name):
    cell = layout.cell(name)
    labels = []
    for shape in shapes_on(layout, cell, MET1_TEXT):
        if shape.is_text():
            labels.append((shape.text_string, shape.text_pos.x, shape.text_pos.y))
    return labels


def new_top(layout, name):
    existing = layout.cell(name)
    if existing is not None:
        existing.delete()
    return layout.create_cell(name)


def place(layout, top, name, x_nm, y_nm):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"cell {name} is not loaded")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x_nm, y_nm))))


def add_box(layout, top, layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def add_text(layout, top, layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))


def write_top(layout, top, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(top.cell_index())
    layout.write(path, options)


def klayout_drc(gds_path, top_name, report_path, log_path, threads=2):
    """Run the kit's KLayout deck with every rule group on and count violations per rule."""
    if os.path.exists(report_path):
        os.remove(report_path)
    # The deck checks nothing unless its FEOL and BEOL groups are switched on
    command = [
        "klayout", "-b", "-r", os.path.join(pdk_root(), DECK),
        "-rd", f"input={gds_path}", "-rd", f"top_cell={top_name}",
        "-rd", f"report={report_path}", "-rd", "feol=1", "-rd", "beol=1",
        "-rd", "offgrid=1", "-rd", f"thr={threads}",
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CheckError(f"klayout exited with {result.returncode} on {gds_path}, see {log_path}")
    if not os.path.isfile(report_path):
        raise CheckError(f"klayout wrote no report for {gds_path}")
    root = ElementTree.parse(report_path).getroot()
    if root.findtext("top-cell") != top_name:
        raise CheckError(f"report {report_path} names top cell {root.findtext('top-cell')}")
    categories = [element.findtext("name") for element in root.iter("category")]
    if "m1.1" not in categories or "difftap.3" not in categories:
        raise CheckError(f"report {report_path} lacks the FEOL and BEOL rule groups")
    counts = {}
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_magic(script_text, work_dir, log_path):
    script_path = os.path.join(work_dir, "run.tcl")
    with open(script_path, "w") as handle:
        handle.write(script_text)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(pdk_root(), MAGICRC), script_path]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work_dir, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(log_path) as log:
        text = log.read()
    return result.returncode, text


def magic_drc_script(gds_path, top_name, flat_name):
    return f"""
proc check_cell {{cell}} {{
    load $cell
    select top cell
    box grow c 10um
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    set reasons [drc listall why]
    set boxes 0
    foreach {{why areas}} $reasons {{
        incr boxes [llength $areas]
        puts "MAGIC_WHY $cell [llength $areas] $why"
    }}
    puts "MAGIC_DRC $cell $count $boxes"
}}
if {{[catch {{
    gds read {gds_path}
    check_cell {top_name}
    load {top_name}
    select top cell
    flatten -dotoplabels {flat_name}
    check_cell {flat_name}
}} message]}} {{
    puts "MAGIC_FAIL $message"
    exit 1
}}
"""


def parse_magic_drc(text):
    results = {}
    reasons = []
    for line in text.splitlines():
        if line.startswith("MAGIC_DRC "):
            _, cell, count, boxes = line.split()
            results[cell] = (int(count), int(boxes))
        elif line.startswith("MAGIC_WHY "):
            reasons.append(line[len("MAGIC_WHY "):])
        elif line.startswith("MAGIC_FAIL"):
            raise CheckError(line)
    return results, reasons
