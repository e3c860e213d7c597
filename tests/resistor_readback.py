"""Reads the rppd bars of a cell back from the GDS that rasinel writes and compares each resistor with its stick
entry. The first two resistors named after the stick are drawn from one unit in a ratio of 2 to 1."""

import collections
import subprocess
import sys
import tempfile

import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "polyres": (128, 0)}
LABELS = (8, 25)


def entries(path):
    found = {}
    with open(path) as stick:
        for line in stick:
            words = line.split("#")[0].split()
            if not words or words[0] != "resistor":
                continue
            fields = dict(word.split("=", 1) for word in words[3:])
            found[words[1]] = {
                "nets": frozenset((fields["plus"], fields["minus"])),
                "width": round(float(fields["w"]) * 1000),
                "length": round(float(fields["l"]) * 1000),
                "series": int(fields["series"]),
                "parallel": int(fields["parallel"]),
            }
    return found


def extract(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    labels = l2n.make_text_layer(layout.layer(*LABELS), "labels")

    # the poly beyond PolyRes is the heads and the gates, which conduct; the bodies do not
    bodies = layers["polyres"]
    heads = layers["poly"].interacting(bodies) - bodies
    gates = layers["poly"].not_interacting(bodies)
    l2n.register(heads, "heads")
    l2n.register(gates, "gates")
    chain = [heads, layers["cont"], layers["metal1"], layers["via1"], layers["metal2"]]
    for layer in chain + [gates, layers["activ"]]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(gates, layers["cont"])
    l2n.connect(layers["activ"], layers["cont"])
    l2n.connect(layers["metal1"], labels)
    l2n.extract_netlist()

    def net_at(region, polygon):
        box = polygon.bbox()
        return l2n.probe_net(region, db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))

    bars = []
    for body in bodies.each():
        ends = [net_at(heads, head) for head in heads.interacting(db.Region(body)).each()]
        if len(ends) != 2 or None in ends:
            raise SystemExit(f"{gds}: the bar at {body.bbox()} has {len(ends)} contacted heads")
        box = body.bbox()
        bars.append({"width": box.width(), "length": box.height(), "ends": [net.cluster_id for net in ends]})

    # a node that joins two heads and nothing else is inside a string
    names, heads_on, other = {}, collections.Counter(), set()
    for net in l2n.netlist().top_circuit().each_net():
        names[net.cluster_id] = net.name or ""
    for bar in bars:
        heads_on.update(bar["ends"])
    for net in l2n.netlist().top_circuit().each_net():
        if not l2n.shapes_of_net(net, gates, True).is_empty() or not l2n.shapes_of_net(net, layers["activ"], True).is_empty():
            other.add(net.cluster_id)
    inner = {node for node, count in heads_on.items() if count == 2 and node not in other and not names.get(node)}
    return bars, names, inner


def strings(bars, inner):
    found = []
    used = set()
    for start, bar in enumerate(bars):
        for side in (0, 1):
            node = bar["ends"][side]
            if node in inner or (start, side) in used:
                continue
            chain, current, entry = [start], start, node
            while True:
                exit_node = bars[current]["ends"][1 - bars[current]["ends"].index(entry)]
                if exit_node not in inner:
                    break
                current = next(k for k, other in enumerate(bars) if k != current and exit_node in other["ends"])
                chain.append(current)
                entry = exit_node
            used.add((start, side))
            used.add((current, 1 - bars[current]["ends"].index(entry)))
            found.append((node, exit_node, chain))
    return found


def main():
    tool, stick, ratio = sys.argv[1], sys.argv[2], sys.argv[3:5]
    wanted = entries(stick)
    with tempfile.TemporaryDirectory() as folder:
        gds = f"{folder}/cell.gds"
        subprocess.run([tool, "layout", stick, "--gds", gds], check=True)
        bars, names, inner = extract(gds)

    read = collections.defaultdict(list)
    for first, last, chain in strings(bars, inner):
        read[frozenset((names[first], names[last]))].append([bars[k] for k in chain])

    failures = []
    if not wanted:
        failures.append(f"{stick}: no resistor entries")
    for name, entry in sorted(wanted.items()):
        found = read.get(entry["nets"], [])
        units = [(bar["width"], bar["length"]) for string in found for bar in string]
        if len(found) != entry["parallel"]:
            failures.append(f"{name}: {len(found)} strings read back, {entry['parallel']} in the stick")
        if any(len(string) != entry["series"] for string in found):
            failures.append(f"{name}: strings of {[len(s) for s in found]} units read back, {entry['series']} in the stick")
        if set(units) != {(entry["width"], entry["length"])}:
            failures.append(f"{name}: units {sorted(set(units))} nm read back, {entry['width']} x {entry['length']} in the stick")
        print(f"{name}: {len(found)} x {[len(s) for s in found]} bars of {sorted(set(units))} nm")

    if len(ratio) == 2:
        pair = [read.get(wanted[name]["nets"], []) for name in ratio]
        squares = [sum(bar["length"] / bar["width"] for s in strings_of for bar in s) / len(strings_of) ** 2
                   if strings_of else 0 for strings_of in pair]
        units = [{(bar["width"], bar["length"]) for s in strings_of for bar in s} for strings_of in pair]
        if len(units[0] | units[1]) != 1:
            failures.append(f"{ratio[0]} and {ratio[1]} are not drawn from one unit: {units}")
        if not squares[1] or abs(squares[0] / squares[1] - 2) > 1e-9:
            failures.append(f"{ratio[0]} to {ratio[1]} is {squares[0]:.3f} to {squares[1]:.3f} squares, not 2 to 1")

    for line in failures:
        print(line)
    print(f"{len(bars)} bars and {len(wanted)} resistors compared, {len(failures)} differences")
    sys.exit(1 if failures else 0)


main()
