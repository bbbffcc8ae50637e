import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellcheck  # noqa: E402
from cellcheck import CheckError, nm  # noqa: E402



def check_views(table, layout):
    problems = []
    for finger in table["finger"]:
        name = finger["name"]
        box = cellcheck.abutment_box(layout, name)
        if (box.left, box.bottom, box.right, box.top) != (0, 0, nm(finger["pitch"]), nm(finger["height"])):
            problems.append(f"{name}: abutment box {box}")
        labels = cellcheck.met1_labels(layout, name)
        for text, column in zip("SGD", finger["columns"]):
            hits = [label for label in labels if label[0] == text]
            if len(hits) != 1:
                problems.append(f"{name}: {len(hits)} met1 labels {text}")
                continue
            _, x, y = hits[0]
            if abs(x - nm(column)) > 130 or y < nm(finger["height"]) - 200:
                problems.append(f"{name}: label {text} at {x} {y} is off its column top")
    for strip in table["strip"]:
        name = strip["name"]
        box = cellcheck.abutment_box(layout, name)
        if (box.left, box.bottom, box.right, box.top) != (0, 0, nm(strip["pitch"]), nm(strip["height"])):
            problems.append(f"{name}: abutment box {box}")
        if [label[0] for label in cellcheck.met1_labels(layout, name)] != ["B"]:
            problems.append(f"{name}: met1 labels {cellcheck.met1_labels(layout, name)}")
    frame = table["frame"]
    box = cellcheck.abutment_box(layout, frame["name"])
    if [box.left, box.bottom, box.right, box.top] != [nm(value) for value in frame["box"]]:
        problems.append(f"dnw_frame: abutment box {box}")
    texts = sorted(label[0] for label in cellcheck.met1_labels(layout, frame["name"]))
    if texts != ["NW", "PW"]:
        problems.append(f"dnw_frame: met1 labels {texts}")
    return problems


def contexts(table):
    """Yield (name, placements, must_be_clean). A placement is (cell, x, y) in nm."""
    frame = table["frame"]
    for cell in [entry["name"] for entry in table["finger"] + table["strip"]] + [frame["name"]]:
        yield cell, [(cell, 0, 0)], True
    for finger in table["finger"]:
        tap = "ptap" if finger["type"] == "nfet" else "ntap"
        matching = [strip for strip in table["strip"] if strip["type"] == tap and strip["pitch"] == finger["pitch"]]
        if len(matching) != 1:
            raise CheckError(f"{len(matching)} {tap} strips match the pitch of {finger['name']}")
        strip = matching[0]
        pitch = nm(finger["pitch"])
        lift = nm(strip["height"])
        name = finger["name"]
        yield f"{name}_pair", [(name, 0, 0), (name, pitch, 0)], True
        yield f"{name}_pair_closer", [(name, 0, 0), (name, pitch - 5, 0)], False
        yield f"{name}_over_strip", [(strip["name"], 0, 0), (name, 0, lift)], True
        yield f"{name}_over_strip_closer", [(strip["name"], 0, 0), (name, 0, lift - 5)], False
        yield f"{name}_pair_over_strip", [(strip["name"], 0, 0), (strip["name"], pitch, 0),
                                          (name, 0, lift), (name, pitch, lift)], True
    first = {finger["type"]: finger for finger in reversed(table["finger"])}
    pitch = nm(frame["pitch"])
    filled = [(frame["name"], 0, 0)]
    filled += [(first["pfet"]["name"], index * pitch, 0) for index in range(frame["pfets"])]
    nfet_x = nm(frame["nfet_bay"][0])
    filled += [(first["nfet"]["name"], nfet_x + index * pitch, 0) for index in range(frame["nfets"])]
    yield "frame_filled", filled, True


def main():
    parser = argparse.ArgumentParser(description="KLayout deck checks of the unit cells")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--work", default="build/cells/check")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)

    try:
        table, layout = cellcheck.load_cells(args.cells)
        problems = check_views(table, layout)
        for problem in problems:
            print("view:", problem)
        failures = len(problems)
        for name, placements, must_be_clean in contexts(table):
            top = cellcheck.new_top(layout, "ctx_" + name)
            for cell, x, y in placements:
                cellcheck.place(layout, top, cell, x, y)
            gds = os.path.join(args.work, name + ".gds")
            cellcheck.write_top(layout, top, gds)
            counts = cellcheck.klayout_drc(gds, top.name, os.path.join(args.work, name + ".lyrdb"),
                                           os.path.join(args.work, name + ".log"), args.threads)
            total = sum(counts.values())
            ok = (total == 0) if must_be_clean else (total > 0)
            expectation = "clean" if must_be_clean else "must fail"
            print(f"klayout {name}: {total} violations ({expectation}) {counts if counts else ''}")
            if not ok:
                failures += 1
    except CheckError as error:
        print(f"check_cells: {error}")
        return 1
    print(f"check_cells: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
