#!/usr/bin/env python3
"""usage: datasheet.py CELL_RUNS REFERENCE_RUNS CELL REFERENCE"""

import sys
from pathlib import Path

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
ROWS = [
    ("area_um2", "Area", "um2"),
    ("clk_q_rise_ps", "CLK to Q rising", "ps"),
    ("clk_q_fall_ps", "CLK to Q falling", "ps"),
    ("setup_rise_ps", "Setup, D rising", "ps"),
    ("setup_fall_ps", "Setup, D falling", "ps"),
    ("hold_rise_ps", "Hold, D rising", "ps"),
    ("hold_fall_ps", "Hold, D falling", "ps"),
    ("d_to_q_ps", "D to Q (setup plus CLK to Q, worse edge)", "ps"),
    ("clock_capacitance_ff", "CLK pin capacitance", "fF"),
    ("cycle_energy_0_fj", "Energy per cycle, data activity 0", "fJ"),
    ("cycle_energy_half_fj", "Energy per cycle, data activity 0.5", "fJ"),
    ("cycle_energy_1_fj", "Energy per cycle, data activity 1", "fJ"),
]


def read(folder, corner, cell):
    path = Path(folder) / corner / f"{cell}.datasheet"
    if not path.is_file():
        raise SystemExit(f"datasheet: no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise SystemExit(f"datasheet: cannot read '{line}' in {path}")
        figures[words[0]] = words[1]
    missing = [key for key, _, _ in ROWS if key not in figures]
    if missing:
        raise SystemExit(f"datasheet: {path} has no {', '.join(missing)}")
    return figures


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    runs, references, cell, reference = sys.argv[1:]
    print(f".. made by make datasheet (python3 scripts/datasheet.py {' '.join(sys.argv[1:])})")
    print()
    for corner in CORNERS:
        own, kit = read(runs, corner, cell), read(references, corner, reference)
        print(corner)
        print("~" * len(corner))
        print()
        print(f"CLK to Q at a clock slew of {own['slew_ns']} ns into {own['load_ff']} fF; setup and hold at slews of 20 ps.")
        print()
        print(".. list-table::")
        print("   :header-rows: 1")
        print()
        print("   * - Figure")
        print(f"     - {cell}")
        print(f"     - {reference}")
        print("     - Unit")
        for key, name, unit in ROWS:
            print(f"   * - {name}")
            print(f"     - {own[key]}")
            print(f"     - {kit[key]}")
            print(f"     - {unit}")
        print()


if __name__ == "__main__":
    main()
