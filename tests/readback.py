"""Reads a GDS written by rasinel back with KLayout, compares it with the polygons the tool meant to write and checks
that it covers the shapes as drawn, layer by layer."""

import collections
import subprocess
import sys
import tempfile

import klayout.db as db


def polygon_key(layer, datatype, polygon):
    return (layer, datatype, str(polygon))


def expected_shapes(path):
    polygons, texts = collections.Counter(), collections.Counter()
    unmerged = collections.defaultdict(db.Region)
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            words = line.split()
            if words and words[0] == "polygon" and len(words) >= 11 and len(words) % 2 == 1:
                values = [int(w) for w in words[1:]]
                points = [db.Point(x, y) for x, y in zip(values[2::2], values[3::2])]
                polygons[polygon_key(values[0], values[1], db.Polygon(points))] += 1
            elif words and words[0] == "text" and len(words) == 6:
                texts[(int(words[1]), int(words[2]), int(words[3]), int(words[4]), words[5])] += 1
            elif words and words[0] == "unmerged" and len(words) == 7:
                layer, datatype, x0, y0, x1, y1 = (int(w) for w in words[1:])
                unmerged[(layer, datatype)].insert(db.Box(x0, y0, x1, y1))
            else:
                raise SystemExit(f"{path}:{number}: unparsed line")
    return polygons, texts, unmerged


def stream_shapes(path):
    layout = db.Layout()
    layout.read(path)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SystemExit(f"{path}: database unit {layout.dbu}, not 1 nm")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells")
    polygons, texts = collections.Counter(), collections.Counter()
    regions = collections.defaultdict(db.Region)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                t = shape.text
                texts[(info.layer, info.datatype, t.x, t.y, t.string)] += 1
            elif shape.is_box() or shape.is_polygon():
                polygon = shape.polygon
                if polygon.holes():
                    raise SystemExit(f"{path}: polygon with holes {polygon}")
                polygons[polygon_key(info.layer, info.datatype, polygon)] += 1
                regions[(info.layer, info.datatype)].insert(polygon)
            else:
                raise SystemExit(f"{path}: unexpected shape {shape}")
    return tops[0].name, polygons, texts, regions


def main():
    tool, stick, cell = sys.argv[1:4]
    with tempfile.TemporaryDirectory() as folder:
        gds, listing = f"{folder}/cell.gds", f"{folder}/shapes.txt"
        subprocess.run([tool, "layout", stick, "--gds", gds, "--shapes", listing], check=True)
        meant_polygons, meant_texts, unmerged = expected_shapes(listing)
        name, polygons, texts, regions = stream_shapes(gds)

    failures = []
    if name != cell:
        failures.append(f"top cell {name}, expected {cell}")
    if not meant_polygons or not unmerged:
        failures.append("the tool listed no shapes")
    for missing in meant_polygons - polygons:
        failures.append(f"missing polygon {missing}")
    for extra in polygons - meant_polygons:
        failures.append(f"unexpected polygon {extra}")
    for missing in meant_texts - texts:
        failures.append(f"missing label {missing}")
    for extra in texts - meant_texts:
        failures.append(f"unexpected label {extra}")

    # the merged stream covers what was drawn, layer by layer
    for layer in sorted(set(unmerged) | set(regions)):
        difference = unmerged[layer] ^ regions[layer]
        if not difference.is_empty():
            failures.append(f"layer {layer[0]}/{layer[1]}: area {difference.area()} differs from the drawn shapes")

    for line in failures[:20]:
        print(line)
    print(
        f"{sum(meant_polygons.values())} polygons, {sum(meant_texts.values())} labels and "
        f"{len(unmerged)} layers of drawn shapes compared, {len(failures)} differences"
    )
    sys.exit(1 if failures else 0)


main()
