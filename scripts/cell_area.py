"""Area of a cell from its LEF abstract against a specification row of the limits file."""

import re
import sys
import tomllib


class AreaError(Exception):
    pass


def lef_size(path, cell):
    try:
        with open(path) as lef:
            text = lef.read()
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}")
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise AreaError(f"{path}: no MACRO {cell}")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$", macro.group(1), re.M)
    if len(size) != 1:
        raise AreaError(f"{path}: MACRO {cell} needs exactly one SIZE line")
    try:
        width, height = (float(value) for value in size[0])
    except ValueError:
        raise AreaError(f"{path}: unreadable SIZE {size[0][0]} BY {size[0][1]}")
    if width <= 0 or height <= 0:
        raise AreaError(f"{path}: SIZE {width} BY {height} is not a cell")
    return width, height


def row_limit(path, row):
    try:
        with open(path, "rb") as limits:
            table = tomllib.load(limits)
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path}: {error}")
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise AreaError(f"{path}: no row {row} with a max")
    return float(rows[0]["max"])


def main(arguments):
    if len(arguments) != 4:
        print("usage: cell_area.py LEF CELL LIMITS ROW", file=sys.stderr)
        return 2
    lef, cell, limits, row = arguments
    try:
        width, height = lef_size(lef, cell)
        limit = row_limit(limits, row)
    except AreaError as error:
        print(f"cell area: {error}", file=sys.stderr)
        return 1

    # a microsquare of rounding is allowed, nothing more
    area = width * height
    verdict = "met" if area <= limit + 1e-9 else "MISSED"
    print(f"{cell} area = {area:.4f} um2 ({width} x {height}), {row} at most {limit}: {verdict}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
