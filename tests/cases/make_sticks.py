"""Writes the generated test sticks: columns_17.stick, columns_17_straps.stick, columns_17_pins_28.stick,
columns_17_pins_29.stick, congested.stick, two_flip_flops.stick and the faulty inverters of the reader tests."""

import os

here = os.path.dirname(os.path.abspath(__file__))


def stick(name, columns, ports, pins, nets, devices, order=()):
    lines = ["# made by python3 tests/cases/make_sticks.py", f"cell rasinel_case_{name}"]
    lines.append("ports " + " ".join(list(ports) + ["VDD", "VSS"]))
    lines += pins
    lines += [f"net {n} free" for n in nets]
    if order:
        lines.append("order " + " ".join(order))
    lines += devices
    lines += [f"column MP{k} MN{k}" for k in range(columns)]
    lines.append("end")
    with open(os.path.join(here, f"{name}.stick"), "w") as out:
        out.write("\n".join(lines) + "\n")


# 17 contacted columns, every strap on its own pinned net
gates = [f"G{k}" for k in range(17)]
straps = [f"S{k}" for k in range(18)]
stick("columns_17", 17, gates + straps,
      [f"pin {g} left input" for g in gates] + [f"pin {s} right output" for s in straps], [],
      [line for k in range(17) for line in (
          f"device MP{k} pmos gate=G{k} source=S{k} drain=S{k + 1} w=0.74 l=0.13",
          f"device MN{k} nmos gate=G{k} source=S{k} drain=S{k + 1} w=0.50 l=0.13")])

# the same columns with every net internal, since 35 pins cannot all hold access regions in 17 columns;
# each strap net still joins its PMOS and NMOS straps across the gate contacts
stick("columns_17_straps", 17, [], [], gates + straps,
      [line for k in range(17) for line in (
          f"device MP{k} pmos gate=G{k} source=S{k} drain=S{k + 1} w=0.74 l=0.13",
          f"device MN{k} nmos gate=G{k} source=S{k} drain=S{k + 1} w=0.50 l=0.13")])

# the same columns with the gates and the first straps as pins: 28 bars fit on the free tracks, 29 do not
for count in (28, 29):
    pinned = straps[:count - 17]
    stick(f"columns_17_pins_{count}", 17, gates + pinned,
          [f"pin {g} left input" for g in gates] + [f"pin {s} right output" for s in pinned], straps[count - 17:],
          [line for k in range(17) for line in (
              f"device MP{k} pmos gate=G{k} source=S{k} drain=S{k + 1} w=0.74 l=0.13",
              f"device MN{k} nmos gate=G{k} source=S{k} drain=S{k + 1} w=0.50 l=0.13")])

# every NMOS drain joins the PMOS drain at the mirrored column
gates = [f"G{k}" for k in range(8)]
nets = [f"N{k}" for k in range(8)]
stick("congested", 8, gates, [f"pin {g} left input" for g in gates], nets,
      [line for k in range(8) for line in (
          f"device MP{k} pmos gate=G{k} source=VDD drain=N{7 - k} w=0.74 l=0.13",
          f"device MN{k} nmos gate=G{k} source=VSS drain=N{k} w=0.50 l=0.13")],
      order=nets)


# two copies of the first flip-flop sharing CLK and RESET_B, every other net and device suffixed
def two_copies(source, shared, name):
    keep = set(shared) | {"VDD", "VSS"}
    words = {}
    copies = []
    with open(source) as text:
        lines = [line.split("#")[0].split() for line in text]
    lines = [words for words in lines if words]
    nets = {w for line in lines if line[0] in ("ports", "order") for w in line[1:]}
    nets |= {line[1] for line in lines if line[0] in ("net", "pin")}
    devices = [line[1] for line in lines if line[0] == "device"]

    def rename(word, copy):
        if word in keep:
            return word
        if word in nets or word in devices:
            return f"{word}_{copy}"
        return word

    head = [f"# made by python3 tests/cases/make_sticks.py from {os.path.relpath(source, here)}",
            f"cell rasinel_case_{name}"]
    ports = [line for line in lines if line[0] == "ports"][0][1:]
    signal = [p for p in ports if p not in ("VDD", "VSS")]
    names = [p for p in signal if p in keep] + [f"{p}_{c}" for c in (1, 2) for p in signal if p not in keep]
    head.append("ports " + " ".join(names) + " VDD VSS")
    head.append("supply VDD VSS")
    body = {"pin": [], "net": [], "order": [], "device": [], "column": []}
    for copy in (1, 2):
        for line in lines:
            kind = line[0]
            if kind in ("cell", "ports", "supply", "end"):
                continue
            if kind == "pin" and line[1] in keep and copy == 2:
                continue
            if kind == "device":
                fields = [line[0], rename(line[1], copy), line[2]]
                for field in line[3:]:
                    key, _, value = field.partition("=")
                    fields.append(f"{key}={rename(value, copy)}" if key in ("gate", "source", "drain") else field)
                body["device"].append(" ".join(fields))
            elif kind == "order":
                body["order"] += [rename(w, copy) for w in line[1:] if copy == 1 or w not in keep]
            elif kind == "column":
                body["column"].append(" ".join([kind] + [rename(w, copy) for w in line[1:]]))
            else:
                body[kind].append(" ".join([kind, rename(line[1], copy)] + line[2:]))
    text = head + body["pin"] + body["net"] + ["order " + " ".join(body["order"])] + body["device"] + body["column"] + ["end"]
    with open(os.path.join(here, f"{name}.stick"), "w") as out:
        out.write("\n".join(text) + "\n")


two_copies(os.path.join(here, "..", "..", "cells", "rasinel_sccerrb_1", "rasinel_sccerrb_1.stick"),
           ["CLK", "RESET_B"], "two_flip_flops")


# one inverter with a single fault each, for the reader and placer messages
INVERTER = """cell rasinel_case_{name}
ports A Y VDD VSS
pin A left input
pin Y right output
device MP1 pmos gate=A source=VDD drain=Y w=0.74 l=0.13
device MN1 nmos gate=A source=VSS drain=Y w=0.50 l=0.13
column MP1 MN1
end
"""
faults = {
    "width_0p10_nmos": ("w=0.50", "w=0.10"),
    "width_0p20_nmos": ("w=0.50", "w=0.20"),
    "width_0p78_nmos": ("w=0.50", "w=0.78"),
    "width_1p135_pmos": ("w=0.74", "w=1.135"),
    "width_1e20": ("w=0.50", "w=1e20"),
    "width_inf": ("w=0.50", "w=inf"),
    "width_nan": ("w=0.50", "w=nan"),
    "unused_pin": ("ports A Y VDD VSS", "ports A B Y VDD VSS\npin B left input"),
    "unused_pin_net": ("ports A Y VDD VSS", "ports A B Y VDD VSS\npin B left input\nnet B free"),
    "cell_name_bytes": ("cell rasinel_case_cell_name_bytes", "cell rasinel_case_\xff\xfe"),
    "net_name_bytes": ("gate=A source=VSS", "gate=A source=N\xc3\x28"),
    "ports_without_supplies": ("ports A Y VDD VSS", "ports A Y"),
    "port_twice": ("ports A Y VDD VSS", "ports A A Y VDD VSS"),
    "ports_twice": ("pin A left input", "ports A Y VDD VSS\npin A left input"),
    "pin_twice": ("pin Y right output", "pin Y right output\npin A right output"),
    "pin_not_port": ("pin Y right output", "pin Y right output\npin B left input"),
    "supply_same": ("ports A Y VDD VSS", "ports A Y VDD VSS\nsupply VDD VDD"),
    "supply_twice": ("ports A Y VDD VSS", "ports A Y VDD VSS\nsupply VDD VSS\nsupply VDD VSS"),
    "cell_twice": ("ports A Y VDD VSS", "cell rasinel_case_other\nports A Y VDD VSS"),
    "axis_nan": ("column MP1 MN1", "axis nan\ncolumn MP1 MN1"),
    "axis_trailing": ("column MP1 MN1", "axis 1abc\ncolumn MP1 MN1"),
    "axis_twice": ("column MP1 MN1", "axis 0\naxis 0\ncolumn MP1 MN1"),
    "order_unknown_net": ("column MP1 MN1", "order Y YY\ncolumn MP1 MN1"),
    "cell_name_255": ("cell rasinel_case_cell_name_255", "cell rasinel_case_" + "x" * (255 - 13)),
    "cell_name_256": ("cell rasinel_case_cell_name_256", "cell rasinel_case_" + "x" * (256 - 13)),
    "inverter_one_column": ("", ""),
    "inverter_two_columns": ("column MP1 MN1", "column MP1 MN1\ncolumn - -"),
    "byte_order_mark": ("", ""),
}
for name, (old, new) in faults.items():
    text = "# made by python3 tests/cases/make_sticks.py\n" + INVERTER.format(name=name).replace(old, new, 1)
    if name.startswith("cell_name_2"):
        text = text.replace("column MP1 MN1", "column MP1 MN1\ncolumn - -")
    if name == "byte_order_mark":
        text = "\xef\xbb\xbf" + text
    with open(os.path.join(here, f"{name}.stick"), "wb") as out:
        out.write(text.encode("latin-1"))
