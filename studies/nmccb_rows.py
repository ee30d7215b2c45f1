#!/usr/bin/env python3
"""Prints the corners and the amplifier rows of a limits file as lines for the study scripts.

One line "corner NAME" for each corner, then one line a row whose figure comes from one of the
benches given:
    spec NAME BENCH FIGURE MIN MAX UNIT STATISTIC SAMPLES KIND AT SIGNOFF
AT is key=value[,value...] joined by ";", "-" stands for none, and SIGNOFF is the row's worst
figure in a sign-off run's spec/table.md when one is given.
"""
import sys
import tomllib

if len(sys.argv) not in (3, 4):
    sys.exit('usage: studies/nmccb_rows.py LIMITS "BENCH ..." [TABLE]')
limits, benches = sys.argv[1], sys.argv[2].split()
table = sys.argv[3] if len(sys.argv) == 4 else None
with open(limits, "rb") as handle:
    specification = tomllib.load(handle)

# sign-off's own worst figure of each row, keyed by the row's description
worst = {}
if table:
    try:
        for line in open(table):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 3:
                worst[cells[0]] = cells[2]
    except FileNotFoundError:
        print(f"nmccb_rows: no {table}, so nothing is compared with sign-off", file=sys.stderr)

for corner in specification["corner"]:
    print("corner", corner["name"])
for row in specification["spec"]:
    bench, figure = row["figure"].split(".", 1)
    if bench not in benches:
        continue
    groups = []
    for key in sorted(row.get("at", {})):
        values = row["at"][key]
        values = values if isinstance(values, list) else [values]
        groups.append(key + "=" + ",".join(str(value) for value in values))
    print("spec", row["name"], bench, figure, row.get("min", "-"), row.get("max", "-"), row["unit"],
          row.get("statistic", "-"), row.get("samples", 0), "stretch" if row.get("stretch") else "binding",
          ";".join(groups) or "-", worst.get(row["about"]) or "-")
