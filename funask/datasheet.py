"""Electrical characteristics for the datasheet, from the spec/values.csv of signoff runs."""

import argparse
import csv
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]

# parameters of a row's `at`, as the table shows them: (label, scale, unit)
CONDITIONS = {"vin": ("input", 1e3, "mV"), "vdd": ("supply", 1.0, "V"), "temp": ("", 1.0, "C")}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Figure:
    row: str
    corner: str
    conditions: dict
    value: float
    unit: str
    netlist: str
    run: int
    sample: int = None
    statistic: str = ""


@dataclass
class Line:
    about: str
    condition: str
    unit: str
    limit: str
    bench: str
    typical: str = "not yet measured"
    low: str = ""
    high: str = ""
    runs: list = field(default_factory=list)
    status: str = ""


def parse_where(where):
    """`CORNER name=value ... [sample N][, statistic]` as values.csv writes it.

    Returns the corner, the conditions (numbers where they read as one), the mismatch sample or
    None, and the statistic of a row over its samples or "".
    """
    place, _, statistic = where.partition(",")
    words = place.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"no corner in {where!r}")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        try:
            sample = int(words[-1])
        except ValueError:
            raise DatasheetError(f"unreadable sample in {where!r}") from None
        words = words[:-2]
    conditions = {}
    for word in words[1:]:
        name, separator, value = word.partition("=")
        if not separator or not name or not value:
            raise DatasheetError(f"unreadable condition {word!r} in {where!r}")
        try:
            conditions[name] = float(value)
        except ValueError:
            conditions[name] = value
    return words[0], conditions, sample, statistic.strip()


def read_values(path, run=0):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(value) or not row:
                raise DatasheetError(f"{path}:{number}: no row name or a value that is not finite")
            corner, conditions, sample, statistic = parse_where(where)
            figures.append(Figure(row, corner, conditions, value, unit, netlist, run, sample, statistic))
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def read_limits(path, root=Path(".")):
    """Corners and rows of a configuration or limits file and of the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_limits(Path(root) / include, root)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no spec rows")
    return corners, rows


def read_pending(path):
    """Status word of each open row (`unmet`, `not built`), keyed by the row's name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    status = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            status[parts[2]] = reason.strip().split(":")[0]
    return status


def condition_sets(row):
    """Every combination of the row's `at` values, as dicts; one empty dict for a row without."""
    at = row.get("at", {})
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, combination)) for combination in itertools.product(*values)]


def matches(figure, conditions):
    if set(figure.conditions) != set(conditions):
        return False
    return all(isinstance(figure.conditions[name], float)
               and math.isclose(figure.conditions[name], float(value), rel_tol=1e-9)
               for name, value in conditions.items())


def condition_text(conditions):
    words = []
    for name, value in conditions.items():
        label, scale, unit = CONDITIONS.get(name, (name, 1.0, ""))
        words.append(" ".join(part for part in (label, f"{value * scale:g}", unit) if part))
    return ", ".join(words)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise DatasheetError(f"row {row['name']} has no limit")


def number(value):
    return f"{value:.4g}"


def typical_text(row, values):
    """The typical corner's figure, or its worst where a run printed several against one limit."""
    if not values:
        return "no figure"
    if len(values) == 1:
        return number(values[0])
    if row.get("min") is None:
        return number(max(values))
    if row.get("max") is None:
        return number(min(values))
    return f"{number(min(values))} to {number(max(values))}"


def characteristics(figures, corners, rows, pending):
    """One line a row and `at` combination: least, typical and greatest over the row's corners."""
    for figure in figures:
        if figure.corner not in corners:
            raise DatasheetError(f"row {figure.row}: corner {figure.corner} is not in the limits")

    # A bench may print a figure more than once in a run (one a loop). Where two runs overlap, as a
    # mismatch run overlaps the nominal run of the same bench, the later run must repeat the figures.
    first = {}
    kept = []
    for figure in figures:
        key = (figure.row, figure.corner, tuple(sorted(figure.conditions.items())), figure.sample,
               figure.statistic)
        run, values = first.setdefault(key, (figure.run, []))
        if run == figure.run:
            values.append(figure.value)
            kept.append(figure)
        elif not any(math.isclose(figure.value, value, rel_tol=1e-6, abs_tol=1e-12) for value in values):
            raise DatasheetError(f"row {figure.row} reads {figure.value:g} in run {figure.run + 1} but "
                                 f"{values} in run {run + 1} at {figure.corner} {figure.conditions}")
    figures = kept

    # the limits list the typical corner first
    typical = corners[0]
    lines = []
    for row in rows:
        if row.get("samples"):
            row_corners = row.get("corners", [typical])
        else:
            row_corners = row.get("corners", corners)
        about = row["about"] + (" (stretch)" if row.get("stretch") else "")
        for conditions in condition_sets(row):
            line = Line(about, condition_text(conditions), row.get("unit", ""), limit_text(row),
                        row["figure"].split(".")[0])
            found = [figure for figure in figures
                     if figure.row == row["name"] and figure.corner in row_corners
                     and matches(figure, conditions)]
            if found:
                statistics = sorted({figure.statistic for figure in found} - {""})
                samples = {figure.sample for figure in found} - {None}
                if samples:
                    statistics.append(f"worst of {len(samples)} samples")
                if statistics:
                    line.condition = ", ".join(filter(None, [line.condition] + statistics))
                line.runs = sorted({figure.run for figure in found})
                line.typical = typical_text(row, [figure.value for figure in found
                                                  if figure.corner == typical])
                if len(row_corners) > 1:
                    low = min(found, key=lambda figure: figure.value)
                    high = max(found, key=lambda figure: figure.value)
                    line.low = f"{number(low.value)} ({low.corner})"
                    line.high = f"{number(high.value)} ({high.corner})"
            elif pending.get(row["name"]) != "not built":
                line.typical = "not in these runs"
            present = {figure.corner for figure in found}
            missing = [corner for corner in row_corners if corner not in present]
            notes = []
            if row["name"] in pending:
                notes.append(pending[row["name"]])
            if found and missing:
                notes.append("no figure at " + ", ".join(missing))
            line.status = ", ".join(notes)
            lines.append(line)
    return lines


def rst_table(lines, labels):
    heading = ["Characteristic", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Bench", "Run",
               "Status"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [heading] + [
            [line.about, line.condition, line.low, line.typical, line.high, line.limit, line.unit,
             line.bench, ", ".join(str(run + 1) for run in line.runs), line.status]
            for line in lines]:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    out.append("")
    out.append("Runs:")
    out.append("")
    for index, label in enumerate(labels, 1):
        out.append(f"{index}. {label}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m funask.datasheet")
    parser.add_argument("--values", nargs=2, action="append", required=True, metavar=("CSV", "RUN"),
                        help="a spec/values.csv and the run that made it, in words")
    parser.add_argument("--config", type=Path, default=Path("signoff/funask.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--output", type=Path, default=Path("doc/characteristics.rst"))
    arguments = parser.parse_args(argv)
    try:
        figures = []
        for run, (path, _) in enumerate(arguments.values):
            figures += read_values(path, run)
        corners, rows = read_limits(arguments.config)
        lines = characteristics(figures, corners, rows, read_pending(arguments.pending))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    labels = [label for _, label in arguments.values]
    text = (".. Generated by funask/datasheet.py from spec/values.csv of the runs listed below the\n"
            "   table. Regenerate it rather than editing it.\n\n" + rst_table(lines, labels))
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
