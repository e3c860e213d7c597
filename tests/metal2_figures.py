"""Compares the route report's Metal2 area and free block tracks with KLayout's reading of the GDS."""

import subprocess
import sys
import tempfile

import klayout.db as db

METAL2 = (10, 0)
BOUNDARY = (189, 4)
TRACK_PITCH, STEP, WIRE, SPACE = 420, 60, 200, 210


def report_figures(path):
    figures = {}
    with open(path) as report:
        for line in report:
            words = line.split()
            if words and words[0] == "metal2_area_um2" and len(words) == 2:
                figures["area"] = float(words[1])
            elif words and words[0] == "free_metal2_tracks" and len(words) == 4 and words[2] == "of":
                figures["tracks"] = (int(words[1]), int(words[3]))
    if set(figures) != {"area", "tracks"}:
        raise SystemExit(f"{path}: no Metal2 figures")
    return figures


def stream_figures(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*METAL2)))
    metal2.merge()
    width = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox().width()
    if width <= 0:
        raise SystemExit(f"{path}: no cell boundary")

    # a block wire on each track, full height, grown by the spacing, must miss the cell's Metal2
    worst = None
    for offset in range(0, TRACK_PITCH, STEP):
        free = total = 0
        for x in range(offset, width, TRACK_PITCH):
            total += 1
            half = WIRE // 2 + SPACE
            band = db.Region(db.Box(x - half + 1, -10000, x + half - 1, 10000))
            if (band & metal2).is_empty():
                free += 1
        if worst is None or free < worst[0]:
            worst = (free, total)
    return {"area": metal2.area() / 1e6, "tracks": worst}


def main():
    tool, stick = sys.argv[1:3]
    with tempfile.TemporaryDirectory() as folder:
        gds, report = f"{folder}/cell.gds", f"{folder}/route.txt"
        subprocess.run([tool, "layout", stick, "--gds", gds, "--report", report], check=True, stdout=subprocess.DEVNULL)
        told, read = report_figures(report), stream_figures(gds)
    print(f"route report: {told['area']:.3f} um2, {told['tracks'][0]} of {told['tracks'][1]} tracks free")
    print(f"KLayout:      {read['area']:.3f} um2, {read['tracks'][0]} of {read['tracks'][1]} tracks free")
    failed = abs(told["area"] - read["area"]) > 0.0005 or told["tracks"] != read["tracks"]
    print("1 passed, 0 failed" if not failed else "0 passed, 1 failed")
    sys.exit(1 if failed else 0)


main()
