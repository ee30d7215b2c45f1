"""The specification table of one cell for its datasheet, from a sign-off run's spec/table.md.

Each row of the limits file that belongs to the cell is found in the run's table by its
'about' text and printed in the limits file's order, under its own name, with the limit, the
worst figure and where it came from exactly as sign-off wrote them.

Usage: python3 scripts/spec_table.py LIMITS RUN CELL
Exit status: 0 when every row is printed, 1 when a file or a row cannot be read, 2 on a usage error.
"""

import os
import sys
import tomllib

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


def cells_of(line):
    return [cell.strip() for cell in line.strip()[1:-1].split("|")]


def read_run(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise TableError("no file %s" % path)
    except (OSError, UnicodeDecodeError) as error:
        raise TableError("%s cannot be read: %s" % (path, error))
    if len(lines) < 2 or cells_of(lines[0]) != HEADER:
        raise TableError("%s: the header is not '| %s |'" % (path, " | ".join(HEADER)))

    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = cells_of(line)
        if not (line.startswith("|") and line.endswith("|")) or len(cells) != len(HEADER):
            raise TableError("%s line %d: not a row of %d columns" % (path, number, len(HEADER)))
        if cells[0] in rows:
            raise TableError("%s line %d: a second row '%s'" % (path, number, cells[0]))
        rows[cells[0]] = dict(zip(HEADER, cells))
    return rows


def read_limits(path, cell):
    try:
        with open(path, "rb") as handle:
            specification = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError("no file %s" % path)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError("%s cannot be read: %s" % (path, error))
    ours = [row for row in specification.get("spec", [])
            if row.get("cell") == cell or str(row.get("figure", "")).startswith(cell + ".")]
    if not ours:
        raise TableError("%s has no row of %s" % (path, cell))
    return ours


def table(limits, run, cell):
    path = os.path.join(run, "spec", "table.md")
    rows = read_run(path)
    lines = ["| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
    for row in read_limits(limits, cell):
        found = rows.get(row.get("about"))
        if found is None:
            raise TableError("%s has no row '%s' (%s)" % (path, row.get("about"), row.get("name")))
        unit = found["Unit"]
        limit = found["Limit"].replace(", ", " %s, " % unit) + " " + unit
        worst = "%s %s" % (found["Worst"], unit) if found["Worst"] else "none"
        lines.append("| %s | %s | %s | %s | %s |" % (row["name"], limit, worst, found["Where"], found["Status"]))
    return lines


def main(arguments):
    if len(arguments) != 3:
        print("usage: spec_table.py LIMITS RUN CELL", file=sys.stderr)
        return 2
    limits, run, cell = arguments
    try:
        lines = table(limits, run, cell)
    except TableError as error:
        print("spec_table: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
