#!/usr/bin/env python3
"""usage: specify_from_liberty.py LIBERTY VERILOG"""

import re
import sys
from pathlib import Path


def block(text, head):
    """The text inside the braces that follow head."""
    start = text.find(head)
    if start < 0:
        raise SystemExit(f"specify_from_liberty: no '{head}' in the Liberty")
    depth, at = 0, text.index("{", start)
    for end in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[at + 1:end]
    raise SystemExit(f"specify_from_liberty: '{head}' is not closed")


def groups(text, head):
    """Every group that starts with head, at any depth."""
    found, at = [], 0
    while (at := text.find(head, at)) >= 0:
        found.append(block(text[at:], head))
        at += len(head)
    return found


# the middle entry of a table, which lies inside the range of the same table at every corner
def middle(text, table):
    values = re.search(table + r"\s*\([^)]*\)\s*\{.*?values\s*\((.*?)\);", text, re.S)
    if not values:
        raise SystemExit(f"specify_from_liberty: no {table} table")
    rows = [[float(number) for number in row.split(",")] for row in re.findall(r'"([^"]*)"', values[1])]
    return rows[len(rows) // 2][len(rows[0]) // 2]


def timing(pin_text, related, kind):
    for group in groups(pin_text, "timing ()"):
        if f'related_pin : "{related}"' in group and f"timing_type : {kind};" in group:
            return group
    raise SystemExit(f"specify_from_liberty: no {kind} arc from {related}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    liberty, verilog = map(Path, sys.argv[1:])
    text = liberty.read_text()
    source = verilog.read_text()
    cell = re.search(r"module\s+(\w+)", source)
    if not cell:
        raise SystemExit(f"specify_from_liberty: {verilog} has no module")
    cell_text = block(text, f"cell ({cell[1]})")
    ff = re.search(r'ff \(IQ, IQN\) \{\s*clear : "!(\w+)";\s*clocked_on : "(\w+)";\s*next_state : "(\w+)";', cell_text)
    if not ff:
        raise SystemExit(f"specify_from_liberty: {cell[1]} is not a flip-flop with an active-low clear")
    clear, clock, data = ff.groups()
    outputs = {re.search(r'function : "(\w+)"', group)[1]: name
               for name, group in ((name, block(cell_text, f"pin ({name})")) for name in re.findall(r"pin \((\w+)\)", cell_text))
               if 'direction : output' in group}
    q, q_n = outputs["IQ"], outputs["IQN"]

    def ns(value):
        return f"{value:.4f}"

    lines = []
    for pin, sense in ((q, "+"), (q_n, "-")):
        pin_text = block(cell_text, f"pin ({pin})")
        edge = timing(pin_text, clock, "rising_edge")
        lines.append(f"(posedge {clock} => ({pin} {sense}: {data})) = ({ns(middle(edge, 'cell_rise'))}, {ns(middle(edge, 'cell_fall'))});")
        cleared = timing(pin_text, clear, "clear" if pin == q else "preset")
        value = ns(middle(cleared, "cell_fall" if pin == q else "cell_rise"))
        lines.append(f"(negedge {clear} => ({pin} {sense}: 1'b0)) = ({value}, {value});")
    data_text = block(cell_text, f"pin ({data})")
    setup = max(middle(timing(data_text, clock, "setup_rising"), f"{edge}_constraint") for edge in ("rise", "fall"))
    hold = max(middle(timing(data_text, clock, "hold_rising"), f"{edge}_constraint") for edge in ("rise", "fall"))
    lines.append(f"$setuphold(posedge {clock}, {data}, {ns(setup)}, {ns(hold)});")
    clear_text = block(cell_text, f"pin ({clear})")
    recovery = middle(timing(clear_text, clock, "recovery_rising"), "rise_constraint")
    removal = middle(timing(clear_text, clock, "removal_rising"), "rise_constraint")
    lines.append(f"$recrem(posedge {clear}, posedge {clock}, {ns(recovery)}, {ns(removal)});")
    clock_text = block(cell_text, f"pin ({clock})")
    width = timing(clock_text, clock, "min_pulse_width")
    lines.append(f"$width(posedge {clock}, {ns(middle(width, 'rise_constraint'))});")
    lines.append(f"$width(negedge {clock}, {ns(middle(width, 'fall_constraint'))});")

    made = f"// specify block made by python3 scripts/specify_from_liberty.py {liberty} {verilog}"
    generated = "\t" + made + "\n\tspecify\n" + "".join(f"\t\t{line}\n" for line in lines) + "\tendspecify\n"
    if re.search(r"(?s)\t// specify block made by.*?endspecify\n", source):
        source = re.sub(r"(?s)\t// specify block made by.*?endspecify\n", lambda _: generated, source)
    else:
        source = source.replace("endmodule", generated + "\nendmodule")
    verilog.write_text(source)


if __name__ == "__main__":
    main()
