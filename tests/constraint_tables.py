import re
import sys

# the values of every constraint and pulse table of a Liberty, in order
def tables(path):
    text = open(path).read()
    found = []
    for timing in re.finditer(r"timing_type : (setup_rising|hold_rising|recovery_rising|removal_rising|min_pulse_width);(.*?)\n      \}",
                              text, re.S):
        for table, values in re.findall(r"(rise_constraint|fall_constraint) \(\w+\) \{\s*values \((.*?)\);", timing[2], re.S):
            found.append((timing[1], table, re.findall(r'"([^"]*)"', values)))
    return found


first, second = tables(sys.argv[1]), tables(sys.argv[2])
if not first:
    sys.exit(sys.argv[1] + " has no constraint table")
for a, b in zip(first, second):
    if a != b:
        print("    differ:", a, b)
sys.exit(first != second)
