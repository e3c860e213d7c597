import re
import sys
from collections import Counter


def fail(message):
    print(f"block: FAILED, {message}")
    sys.exit(1)


def components(def_path):
    try:
        text = open(def_path).read()
    except OSError as error:
        fail(f"cannot read {def_path}: {error.strerror}")
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        fail(f"{def_path} has no COMPONENTS section")
    masters = Counter()
    for line in section.group(2).splitlines():
        match = re.match(r"\s*- (\S+) ([A-Za-z_]\w*) (\+|;)", line)
        if not match:
            fail(f"{def_path}: cannot read the component line {line.strip()}")
        masters[match.group(2)] += 1
    if sum(masters.values()) != int(section.group(1)):
        fail(f"{def_path} lists {sum(masters.values())} components under a count of {section.group(1)}")
    return masters


def utilisation(report_path):
    try:
        text = open(report_path).read()
    except OSError as error:
        fail(f"cannot read {report_path}: {error.strerror}")
    match = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization", text, re.M)
    if not match:
        fail(f"{report_path} gives no design area")
    return float(match.group(1)), float(match.group(2))


def main():
    if len(sys.argv) != 3:
        fail("usage: block_summary.py FINAL_DEF REPORT_LOG")
    masters = components(sys.argv[1])
    area, percent = utilisation(sys.argv[2])

    # fill and decap cells carry no logic
    logic = {name: count for name, count in masters.items() if not re.match(r"sg13g2_(fill|decap)_", name)}
    ours = {name: count for name, count in logic.items() if name.startswith("rasinel_")}
    if not ours:
        fail("the block holds no rasinel cell")
    print(f"block: {sum(logic.values())} cells, {sum(ours.values())} of them rasinel ("
          + ", ".join(f"{count} {name}" for name, count in sorted(ours.items())) + ")")
    print(f"block: cell area {area:g} um2, utilisation {percent:g} %")


main()
