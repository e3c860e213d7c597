"""Writes columns_17.stick: 17 contacted columns, every strap on its own pinned net."""

columns = 17
straps = [f"S{k}" for k in range(columns + 1)]
gates = [f"G{k}" for k in range(columns)]

lines = ["# made by python3 tests/cases/make_columns.py", "cell rasinel_case_columns_17"]
lines.append("ports " + " ".join(gates + straps) + " VDD VSS")
lines += [f"pin {g} left input" for g in gates]
lines += [f"pin {s} right output" for s in straps]
for k in range(columns):
    lines.append(f"device MP{k} pmos gate=G{k} source=S{k} drain=S{k + 1} w=0.74 l=0.13")
    lines.append(f"device MN{k} nmos gate=G{k} source=S{k} drain=S{k + 1} w=0.50 l=0.13")
lines += [f"column MP{k} MN{k}" for k in range(columns)]
lines.append("end")

with open(__file__.replace("make_columns.py", "columns_17.stick"), "w") as out:
    out.write("\n".join(lines) + "\n")
