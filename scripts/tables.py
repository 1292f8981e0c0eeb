# ----------------------------------------------------------------------------
# tables.py  results tables of the documents from a sign-off run
# ----------------------------------------------------------------------------
"""Rewrite the generated tables of README.md and doc/*.md from one run.

A generated table sits between a start marker and an end marker:

    <!-- tables: rows ROW ROW ... -->        rows of spec/values.csv, one column a corner
    <!-- tables: figures BENCH NAME ... -->  figures printed by one bench, one column a corner
    <!-- tables: cpu BENCH ... -->           cpu_s of each bench, summed over its runs at a corner
    <!-- tables: signoff -->                  spec/table.md of the run, whole
    <!-- tables: end -->

Everything between the markers is replaced, so a table is never edited in place.
"""
import argparse
import csv
import os
import re
import sys

CORNERS = ("tt", "ss", "ff")
START = re.compile(r"^<!-- tables: (rows|figures|cpu|signoff)((?: [A-Za-z0-9_.]+)*) -->$")
END = "<!-- tables: end -->"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)")


class TableError(Exception):
    pass


# ---------------------------------------------------------------- run folder

def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TableError(f"{path}:{number}: {len(fields)} fields, need 5")
            name, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {value}")
            rows.setdefault(name, []).append((where, number_value, unit, netlist))
    return rows


def log_figures(path, names=None):
    """Figures of one command.log, all of them or only those named."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and (names is None or match.group(1) in names):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
    return figures


def read_figures(run, bench, corner):
    """Figures printed by one bench at one corner, or None where it did not run."""
    path = os.path.join(run, "spec", bench, corner, "command.log")
    if not os.path.isfile(path):
        return None
    return log_figures(path)


def read_cpu(run, bench):
    """cpu_s of every run of one bench, summed by corner, with the number of runs.

    Mismatch samples run in folders of their own beside the nominal run, each
    named first by its corner.
    """
    top = os.path.join(run, "spec", bench)
    if not os.path.isdir(top):
        raise TableError(f"bench {bench} has no run under {run}")
    totals = {}
    for folder, _, files in os.walk(top):
        if "command.log" not in files:
            continue
        first = os.path.relpath(folder, top).split(os.sep)[0]
        corner = re.match(r"[a-z]*", first).group(0)
        if corner not in CORNERS:
            raise TableError(f"{folder}: no corner in the folder's name")
        figures = log_figures(os.path.join(folder, "command.log"), {"cpu_s"})
        if "cpu_s" not in figures:
            raise TableError(f"{folder}: the bench printed no cpu_s")
        seconds, runs = totals.get(corner, (0.0, 0))
        totals[corner] = (seconds + figures["cpu_s"], runs + 1)
    return totals


def read_signoff_table(run):
    path = os.path.join(run, "spec", "table.md")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise TableError(f"{path}: not a sign-off table")
    return lines


# ---------------------------------------------------------------- tables

def number(value):
    return f"{value:.4g}"


def corner_of(where):
    return where.split()[0]


def rows_table(values, names):
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name in names:
        entries = values.get(name, [])
        unit = entries[0][2] if entries else ""
        netlists = sorted({entry[3] for entry in entries})
        cells = []
        for corner in CORNERS:
            found = [entry[1] for entry in entries if corner_of(entry[0]) == corner]
            if not found:
                cells.append("not measured")
            elif len(found) == 1:
                cells.append(number(found[0]))
            else:
                cells.append(f"{number(min(found))} to {number(max(found))} ({len(found)} runs)")
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + f" | {', '.join(netlists)} |")
    return lines


def bench_run(run, bench):
    """The sign-off run where it ran the bench, else the bench's own runs by make bench.

    make bench keeps each corner's run under build/blocks, beside build/signoff,
    since every signoff sim of a bench empties the bench's folder.
    """
    if os.path.isdir(os.path.join(run, "spec", bench)):
        return run, "the sign-off run"
    own = os.path.join(os.path.dirname(os.path.dirname(os.path.normpath(run))), "blocks")
    if os.path.isdir(os.path.join(own, "spec", bench)):
        return own, f"make bench BLOCK={bench} at each corner"
    raise TableError(f"bench {bench} has no run under {run} or {own}")


def figures_table(run, bench, names):
    run, source = bench_run(run, bench)
    logs = {corner: read_figures(run, bench, corner) for corner in CORNERS}
    if all(log is None for log in logs.values()):
        raise TableError(f"bench {bench} has no run under {run}")
    lines = ["| Figure | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for name in names:
        cells = []
        for corner in CORNERS:
            log = logs[corner]
            if log is None:
                cells.append("no run")
            elif name not in log:
                raise TableError(f"bench {bench} printed no figure {name} at {corner}")
            else:
                cells.append(number(log[name]))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return [f"From {source}.", ""] + lines


def cpu_table(run, benches):
    lines = ["| Bench | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for bench in benches:
        totals = read_cpu(run, bench)
        cells = []
        for corner in CORNERS:
            if corner not in totals:
                cells.append("no run")
                continue
            seconds, runs = totals[corner]
            cell = f"{seconds / 60:.1f}"
            if runs > 1:
                cell += f" ({runs} runs)"
            cells.append(cell)
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


# ---------------------------------------------------------------- documents

def rewrite(text, run, label):
    """Text with every generated table replaced from the run."""
    values = None
    output = []
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        line = lines[index]
        match = START.match(line.strip())
        if not match:
            if line.strip() == END:
                raise TableError(f"line {index + 1}: end marker without a start")
            output.append(line)
            index += 1
            continue
        kind, arguments = match.group(1), match.group(2).split()
        stop = index + 1
        while stop < len(lines) and lines[stop].strip() != END:
            if START.match(lines[stop].strip()):
                raise TableError(f"line {stop + 1}: table starts inside another")
            stop += 1
        if stop == len(lines):
            raise TableError(f"line {index + 1}: table has no end marker")
        if kind == "rows":
            if not arguments:
                raise TableError(f"line {index + 1}: rows table names no row")
            if values is None:
                values = read_values(run)
            table = rows_table(values, arguments)
        elif kind == "figures":
            if len(arguments) < 2:
                raise TableError(f"line {index + 1}: figures table needs a bench and a figure")
            table = figures_table(run, arguments[0], arguments[1:])
        elif kind == "cpu":
            if not arguments:
                raise TableError(f"line {index + 1}: cpu table names no bench")
            table = cpu_table(run, arguments)
        else:
            if arguments:
                raise TableError(f"line {index + 1}: signoff table takes no names")
            table = read_signoff_table(run)
        output.append(line)
        output.append(f"<!-- generated by scripts/tables.py from {label}; do not edit -->")
        output.append("")
        output.extend(table)
        output.append("")
        output.append(lines[stop])
        index = stop + 1
    return "\n".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/tables.py")
    parser.add_argument("documents", nargs="+")
    parser.add_argument("--run-dir", default=os.path.join("build", "signoff", "hullclock"))
    parser.add_argument("--label", required=True, help="the run, as the documents name it")
    args = parser.parse_args(argv)
    try:
        for document in args.documents:
            with open(document) as handle:
                text = handle.read()
            new = rewrite(text, args.run_dir, args.label)
            if new != text:
                with open(document, "w") as handle:
                    handle.write(new)
                print(f"tables: rewrote {document}")
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
