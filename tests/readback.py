"""Reads a GDS written by rasinel back with KLayout and compares it with the shape list the tool meant to write."""

import collections
import subprocess
import sys
import tempfile

import klayout.db as db


def expected_shapes(path):
    boxes, texts = collections.Counter(), collections.Counter()
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            words = line.split()
            if words and words[0] == "box" and len(words) == 7:
                boxes[tuple(int(w) for w in words[1:])] += 1
            elif words and words[0] == "text" and len(words) == 6:
                texts[(int(words[1]), int(words[2]), int(words[3]), int(words[4]), words[5])] += 1
            else:
                raise SystemExit(f"{path}:{number}: unparsed line")
    return boxes, texts


def stream_shapes(path):
    layout = db.Layout()
    layout.read(path)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SystemExit(f"{path}: database unit {layout.dbu}, not 1 nm")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells")
    boxes, texts = collections.Counter(), collections.Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                t = shape.text
                texts[(info.layer, info.datatype, t.x, t.y, t.string)] += 1
            elif shape.is_box():
                b = shape.box
                boxes[(info.layer, info.datatype, b.left, b.bottom, b.right, b.top)] += 1
            elif shape.is_polygon() and shape.polygon.is_box():
                b = shape.polygon.bbox()
                boxes[(info.layer, info.datatype, b.left, b.bottom, b.right, b.top)] += 1
            else:
                raise SystemExit(f"{path}: unexpected shape {shape}")
    return tops[0].name, boxes, texts


def main():
    tool, stick, cell = sys.argv[1:4]
    with tempfile.TemporaryDirectory() as folder:
        gds, listing = f"{folder}/cell.gds", f"{folder}/shapes.txt"
        subprocess.run([tool, "layout", stick, "--gds", gds, "--shapes", listing], check=True)
        meant_boxes, meant_texts = expected_shapes(listing)
        name, boxes, texts = stream_shapes(gds)

    failures = []
    if name != cell:
        failures.append(f"top cell {name}, expected {cell}")
    if not meant_boxes:
        failures.append("the tool listed no shapes")
    for missing in meant_boxes - boxes:
        failures.append(f"missing box {missing}")
    for extra in boxes - meant_boxes:
        failures.append(f"unexpected box {extra}")
    for missing in meant_texts - texts:
        failures.append(f"missing label {missing}")
    for extra in texts - meant_texts:
        failures.append(f"unexpected label {extra}")
    for line in failures[:20]:
        print(line)
    print(f"{sum(meant_boxes.values())} boxes and {sum(meant_texts.values())} labels compared, {len(failures)} differences")
    sys.exit(1 if failures else 0)


main()
