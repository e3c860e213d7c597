"""Writes congested.stick: every NMOS drain joins the PMOS drain at the mirrored column."""

columns = 8
lines = ["# made by python3 tests/cases/make_congested.py", "cell rasinel_case_congested"]
nets = [f"N{k}" for k in range(columns)]
gates = [f"G{k}" for k in range(columns)]
lines.append("ports " + " ".join(gates) + " VDD VSS")
lines += [f"pin {g} left input" for g in gates]
lines += [f"net {n} free" for n in nets]
lines.append("order " + " ".join(nets))
for k in range(columns):
    lines.append(f"device MP{k} pmos gate=G{k} source=VDD drain=N{columns - 1 - k} w=0.74 l=0.13")
    lines.append(f"device MN{k} nmos gate=G{k} source=VSS drain=N{k} w=0.50 l=0.13")
lines += [f"column MP{k} MN{k}" for k in range(columns)]
lines.append("end")

with open(__file__.replace("make_congested.py", "congested.stick"), "w") as out:
    out.write("\n".join(lines) + "\n")
