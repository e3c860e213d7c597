"""Writes the generated test sticks: columns_17.stick and congested.stick."""

import os

here = os.path.dirname(os.path.abspath(__file__))


def stick(name, columns, ports, pins, nets, devices, order=()):
    lines = ["# made by python3 tests/cases/make_sticks.py", f"cell rasinel_case_{name}"]
    lines.append("ports " + " ".join(ports) + " VDD VSS")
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

# every NMOS drain joins the PMOS drain at the mirrored column
gates = [f"G{k}" for k in range(8)]
nets = [f"N{k}" for k in range(8)]
stick("congested", 8, gates, [f"pin {g} left input" for g in gates], nets,
      [line for k in range(8) for line in (
          f"device MP{k} pmos gate=G{k} source=VDD drain=N{7 - k} w=0.74 l=0.13",
          f"device MN{k} nmos gate=G{k} source=VSS drain=N{k} w=0.50 l=0.13")],
      order=nets)
