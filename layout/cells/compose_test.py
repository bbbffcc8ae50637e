import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellcheck  # noqa: E402
from cellcheck import CheckError, nm, MET1, MET1_TEXT  # noqa: E402

SECTION_FINGERS = 6
STUB_RISE = 8000


def first_of(table, kind, type_name):
    for entry in table[kind]:
        if entry["type"] == type_name:
            return entry
    raise CheckError(f"no {kind} of type {type_name} in cells.toml")


def build(layout, table, name, plan, stubs=True):
    """Place sections left to right, each followed by its gap in nm.

    Sections are vdd (pfets over ntap strips), sub (nfets over ptap strips),
    ptap (ptap strips alone) and frame (the frame with its bays filled).
    Returns the top cell and the list of placed fingers.
    """
    pfet = first_of(table, "finger", "pfet")
    nfet = first_of(table, "finger", "nfet")
    ntap = first_of(table, "strip", "ntap")
    ptap = first_of(table, "strip", "ptap")
    frame = table["frame"]
    pitch = nm(pfet["pitch"])
    lift = nm(ptap["height"])
    top = cellcheck.new_top(layout, name)
    fingers = []
    x = 0
    for section, gap in plan:
        if section in ("vdd", "sub", "ptap"):
            strip, finger, label = {"vdd": (ntap, pfet, "VDD"), "sub": (ptap, nfet, "VSS"),
                                    "ptap": (ptap, None, "VSS")}[section]
            for index in range(SECTION_FINGERS):
                cellcheck.place(layout, top, strip["name"], x + index * pitch, 0)
                if finger is not None:
                    cellcheck.place(layout, top, finger["name"], x + index * pitch, nm(strip["height"]))
                    fingers.append((f"{section}{index}", finger, x + index * pitch, nm(strip["height"])))
            cellcheck.add_text(layout, top, MET1_TEXT, label, x + pitch // 2, 15)
            x += SECTION_FINGERS * pitch
        elif section == "frame":
            # Bays level with the finger row
            box_x0, box_y0, box_x1, box_y1 = [nm(value) for value in frame["box"]]
            origin_x = x - box_x0
            cellcheck.place(layout, top, frame["name"], origin_x, lift)
            for index in range(frame["pfets"]):
                cellcheck.place(layout, top, pfet["name"], origin_x + index * pitch, lift)
                fingers.append((f"fp{index}", pfet, origin_x + index * pitch, lift))
            nfet_x = origin_x + nm(frame["nfet_bay"][0])
            for index in range(frame["nfets"]):
                cellcheck.place(layout, top, nfet["name"], nfet_x + index * pitch, lift)
                fingers.append((f"fn{index}", nfet, nfet_x + index * pitch, lift))
            for pad, label in (("nw_pad", "NW"), ("pw_pad", "PW")):
                px, py = [nm(value) for value in frame[pad]]
                cellcheck.add_text(layout, top, MET1_TEXT, label, origin_x + px, lift + py + 120)
            x += box_x1 - box_x0
        else:
            raise CheckError(f"unknown section {section}")
        x += gap or 0

    # Stubs 8 um above the tallest cell
    if stubs:
        tallest = top.bbox().top
        for prefix, finger, fx, fy in fingers:
            for terminal, column in zip("SGD", finger["columns"]):
                cx = fx + nm(column)
                y0 = fy + nm(finger["height"])
                cellcheck.add_box(layout, top, MET1, cx - 130, y0, cx + 130, tallest + STUB_RISE)
                cellcheck.add_text(layout, top, MET1_TEXT, f"{prefix}_{terminal}", cx, tallest + STUB_RISE - 100)
    return top, fingers


def magic_extract_script(gds_path, top_name, flat_name):
    return cellcheck.magic_drc_script(gds_path, top_name, flat_name) + f"""
if {{[catch {{
    load {flat_name}
    extract all
    ext2spice lvs
    ext2spice
}} message]}} {{
    puts "MAGIC_FAIL $message"
    exit 1
}}
exit 0
"""


def magic_check(gds, top_name, work_dir, extract=False):
    os.makedirs(work_dir, exist_ok=True)
    flat_name = top_name + "_flat"
    if extract:
        script = magic_extract_script(gds, top_name, flat_name)
    else:
        script = cellcheck.magic_drc_script(gds, top_name, flat_name) + "exit 0\n"
    status, text = cellcheck.run_magic(script, work_dir, os.path.join(work_dir, "magic.log"))
    results, reasons = cellcheck.parse_magic_drc(text)
    if status != 0 or set(results) != {top_name, flat_name}:
        raise CheckError(f"Magic run failed with status {status}, see {work_dir}/magic.log")
    return results, reasons


def spice_devices(path):
    if not os.path.isfile(path):
        raise CheckError(f"Magic wrote no netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    devices = []
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        tokens = line.split()
        models = [token for token in tokens if token.startswith("sky130_fd_pr__")]
        if not models:
            continue
        position = tokens.index(models[0])
        params = dict(token.split("=", 1) for token in tokens[position + 1:] if "=" in token)
        devices.append({"line": line, "nodes": tokens[1:position], "model": models[0], "params": params})
    return devices


def check_extraction(devices, fingers):
    expected_model = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
    bulk_of = {"vdd": "VDD", "sub": "VSS", "fp": "NW", "fn": "PW"}
    problems = []
    by_gate = {}
    for device in devices:
        if len(device["nodes"]) != 4:
            problems.append(f"device with {len(device['nodes'])} terminals: {device['line']}")
            continue
        by_gate.setdefault(device["nodes"][1], []).append(device)
    for prefix, finger, _, _ in fingers:
        gate = f"{prefix}_G"
        found = by_gate.get(gate, [])
        if len(found) != 1:
            problems.append(f"{gate}: {len(found)} devices")
            continue
        device = found[0]
        drain, _, source, bulk = device["nodes"]
        section = re.match(r"[a-z]+", prefix).group(0)
        if device["model"] != expected_model[finger["type"]]:
            problems.append(f"{gate}: model {device['model']}")
        if sorted([drain, source]) != sorted([f"{prefix}_S", f"{prefix}_D"]):
            problems.append(f"{gate}: source and drain on {drain} {source}")
        if bulk != bulk_of[section]:
            problems.append(f"{gate}: bulk on {bulk}, expected {bulk_of[section]}")
        for key, value in (("w", finger["w"]), ("l", finger["l"])):
            if abs(float(device["params"].get(key, "nan")) - value) > 1e-6:
                problems.append(f"{gate}: {key}={device['params'].get(key)}")
    if len(devices) != len(fingers):
        problems.append(f"{len(devices)} devices extracted for {len(fingers)} fingers")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Row composition test of the unit cells")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--work", default="/tmp/h2")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)
    failures = 0

    try:
        table, layout = cellcheck.load_cells(args.cells)
        keepout = table["keepout"]
        vdd_gap = nm(keepout["vdd_to_substrate"])
        frame_gap = nm(keepout["substrate_to_frame"])

        # COMPOSITION
        plan = [("vdd", vdd_gap), ("sub", frame_gap), ("frame", None)]
        top, fingers = build(layout, table, "compose", plan)
        gds = os.path.join(args.work, "compose.gds")
        cellcheck.write_top(layout, top, gds)
        counts = cellcheck.klayout_drc(gds, "compose", os.path.join(args.work, "compose.lyrdb"),
                                       os.path.join(args.work, "compose_klayout.log"), args.threads)
        print(f"klayout compose: {sum(counts.values())} violations {counts if counts else ''}")
        failures += sum(counts.values()) > 0

        magic_dir = os.path.join(args.work, "magic_compose")
        results, reasons = magic_check(gds, "compose", magic_dir, extract=True)
        for reason in reasons:
            print("  magic:", reason)
        for cell, (count, boxes) in results.items():
            print(f"magic drc {cell}: count {count}, listed {boxes}")
        failures += results["compose_flat"] != (0, 0)

        devices = spice_devices(os.path.join(magic_dir, "compose_flat.spice"))
        problems = check_extraction(devices, fingers)
        for problem in problems:
            print("extraction:", problem)
        failures += len(problems) > 0
        for prefix in ("vdd0", "sub0", "fp0", "fn0"):
            for device in devices:
                if device["nodes"][1] == f"{prefix}_G":
                    print(f"device {prefix}: {device['line']}")

        # LEAST SPACINGS AND KEEP-OUTS
        # Each case is clean at its spacing and breaks a rule 5 nm closer.
        # Magic alone checks nwell.7 and diff/tap.11, so those cases run in Magic.
        cases = [
            ("vdd_to_substrate", "klayout", [("vdd", vdd_gap), ("sub", None)]),
            ("substrate_to_frame", "klayout", [("sub", frame_gap), ("frame", None)]),
            ("ptap_strip_to_frame", "magic", [("ptap", nm(keepout["frame_to_ptap_strip"])), ("frame", None)]),
            ("vdd_cell_to_frame", "magic", [("frame", nm(keepout["frame_to_vdd_cell"])), ("vdd", None)]),
        ]
        for case, tool, case_plan in cases:
            for closer in (0, 5):
                name = f"{case}_closer" if closer else case
                plan = [(section, gap - closer if gap else gap) for section, gap in case_plan]
                top, _ = build(layout, table, name, plan, stubs=False)
                path = os.path.join(args.work, name + ".gds")
                cellcheck.write_top(layout, top, path)
                tools = [tool] if closer else ["klayout", "magic"]
                for checker in tools:
                    if checker == "klayout":
                        counts = cellcheck.klayout_drc(path, name, os.path.join(args.work, name + ".lyrdb"),
                                                       os.path.join(args.work, name + "_klayout.log"),
                                                       args.threads)
                        total = sum(counts.values())
                    else:
                        results, counts = magic_check(path, name, os.path.join(args.work, "magic_" + name))
                        total = results[name + "_flat"][1]
                    expectation = "must fail" if closer else "clean"
                    print(f"{checker} {name}: {total} violations ({expectation}) {counts if total else ''}")
                    failures += (total == 0) if closer else (total != 0)
    except CheckError as error:
        print(f"compose_test: {error}")
        return 1
    print(f"compose_test: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
