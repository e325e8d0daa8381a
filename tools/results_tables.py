#!/usr/bin/python3
"""Results tables of the README and the datasheet"""

import argparse
import csv
import decimal
import difflib
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

USAGE = """\
Writes the results tables of README.md and doc/datasheet.rst from the values of one
signoff run and the figures of doc/results_extra.toml, the datasheet's figures that
its prose quotes (|ROW CORNER|) and its open items from signoff/pending. Only the
text between each region's markers is replaced.

The run's values are kept in doc/results_values.csv, whose line '# run: NAME' names
the run, and the figures that its benches printed in doc/results_printed.csv. After a
CI run (.ci/run, which runs `signoff run signoff/saulane.toml`), take its values in and
write the tables, from the project's root:

  tools/results_tables.py --take build/signoff/saulane/spec/values.csv --run "CI of NAME"

(make tables RUN_NAME="CI of NAME"). Without --take the tables are written again from
the kept files, and --compare writes nothing but fails when a document differs.
"""

COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("typical", "slow", "fast")
SOURCES = ("model", "schematic", "extracted layout", "channel model", "logic", "flow")
NETLIST_SOURCES = {"schematic": "schematic", "layout": "extracted layout"}
STATISTICS = {"mean": 1, "sigma": 1, "sigma/mean": 1, "3sigma": 2}

# decimals a unit is printed with; counts are whole numbers
DECIMALS = {
    "ps": 1, "ns": 3, "mV": 1, "UI": 3, "%": 1, "dB": 2, "ohm": 1, "pJ/bit": 2, "ps/mV": 3,
    "errors": 0, "bits": 0, "cases": 0, "failures": 0, "violations": 0, "word clocks": 0,
    "codes": 0, "listed misses": 0,
}

SINGULAR = {
    "errors": "error", "bits": "bit", "cases": "case", "failures": "failure", "violations": "violation",
    "word clocks": "word clock", "codes": "code", "listed misses": "listed miss",
}

README_BEGIN = "<!-- results table: begin"
README_END = "<!-- results table: end -->"
DATASHEET_BEGIN = ".. results table: begin"
DATASHEET_END = ".. results table: end"
OPEN_BEGIN = ".. open items: begin"
OPEN_END = ".. open items: end"

RUN_LINE = "# run: "
PRINTED_COLUMNS = ["figure", "corner", "value"]


class Fault(Exception):
    pass


# Specification

class Row:
    def __init__(self, entry, own, corners):
        known = {"name", "figure", "min", "max", "unit", "about", "corners", "reason", "samples",
                 "statistic", "stretch", "at", "cell", "out_of_reach"}
        if unknown := set(entry) - known:
            raise Fault(f"row {entry.get('name')!r} has keys the generator does not know: {', '.join(sorted(unknown))}")
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.bench = self.figure.split(".")[0]
        self.min = entry.get("min")
        self.max = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.samples = entry.get("samples", 0)
        self.statistic = entry.get("statistic", "worst")
        self.stretch = entry.get("stretch", False)
        self.own = own
        self.every_corner = len(corners)
        # a row at one fixed point (at) is shown in its corners' columns; a sweep is not
        self.at = {}
        for key, value in (entry.get("at") or {}).items():
            if isinstance(value, list):
                if len(value) != 1:
                    raise Fault(f"row {self.name} sweeps conditions (at), which the tables do not show")
                value = value[0]
            if not isinstance(value, (int, float)):
                raise Fault(f"row {self.name}: at {key} takes a number, not {value!r}")
            self.at[key] = float(value)
        if self.unit not in DECIMALS:
            raise Fault(f"row {self.name}: no format for the unit {self.unit!r}")
        for corner in entry.get("corners", []):
            if corner not in corners:
                raise Fault(f"row {self.name} names the corner {corner}, which the configuration lacks")
        # A row with samples and no corners of its own runs at the typical corner alone.
        if entry.get("corners"):
            self.corners = list(entry["corners"])
        elif self.samples:
            self.corners = [next((name for name, corner in corners.items() if corner.get("process") == "tt"), next(iter(corners)))]
        else:
            self.corners = list(corners)

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Fault(f"{path}: {error}")


def read_configuration(path, root):
    # the top file's rows are the project's own, the included ones the specification's
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [(read_toml(os.path.join(root, name)), False) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append((top, True))
    corners = {}
    for part, _ in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
    if not corners:
        raise Fault(f"{path}: no [[corner]] entries")
    for name in corners:
        if name not in CORNERS:
            raise Fault(f"{path}: the tables have no column for the corner {name}")
    rows = {}
    for part, own in parts:
        for entry in part.get("spec", []):
            row = Row(entry, own, corners)
            if row.name in rows:
                raise Fault(f"{path}: row {row.name} is written twice")
            rows[row.name] = row
    if not rows:
        raise Fault(f"{path}: no [[spec]] rows")
    name = top.get("name") or os.path.basename(path).removesuffix(".toml")
    return name, list(corners), rows


def read_pending(path):
    """The open items in file order, each a key and its reason."""
    items = []
    try:
        with open(path) as lines:
            for number, line in enumerate(lines, 1):
                if not line.strip() or line.startswith("#"):
                    continue
                where = f"{path}:{number}"
                fields = line.rstrip("\n").split(None, 1)
                if line[0].isspace() or not re.fullmatch(r"[\w.-]+(:[\w.-]+:[\w.-]+)?", fields[0]):
                    raise Fault(f"{where}: cannot read the key of {line.strip()[:40]!r}")
                if len(fields) < 2 or not fields[1].strip():
                    raise Fault(f"{where}: {fields[0]} has no reason")
                if any(key == fields[0] for key, _ in items):
                    raise Fault(f"{where}: {fields[0]} is listed twice")
                items.append((fields[0], fields[1].strip()))
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    return items


def pending_rows(items, config_name):
    return {key.split(":", 2)[2] for key, _ in items if key.startswith(f"{config_name}:spec:")}


# Values of the signoff run

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Fault(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise Fault(f"{where}: {text} is not finite")
    return value


def read_comments(path):
    """The kept file's leading '#' lines, its run's name and the rest of its lines."""
    try:
        with open(path, newline="") as stream:
            lines = stream.read().splitlines(keepends=True)
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    names = [line[len(RUN_LINE):].strip() for line in lines[:comments] if line.startswith(RUN_LINE)]
    if len(names) > 1 or (names and not names[0]):
        raise Fault(f"{path}: needs at most one line '{RUN_LINE}NAME' with a name")
    return (names[0] if names else None), lines[comments:], comments


def read_values(path, rows, corners):
    """Values by row and corner, each a dict with the numbers and how they were drawn, and the run's name."""
    run_name, lines, skipped = read_comments(path)
    table = csv.reader(lines)
    header = next(table, None)
    if header is None:
        raise Fault(f"{path}: empty")
    if header != COLUMNS:
        unknown = [name for name in header if name not in COLUMNS]
        missing = [name for name in COLUMNS if name not in header]
        raise Fault(f"{path}: header {','.join(header)}; unknown columns {unknown}, missing {missing}, expected {','.join(COLUMNS)}")
    found = {}
    for number, fields in enumerate(table, 2 + skipped):
        where = f"{path}:{number}"
        if len(fields) != len(COLUMNS):
            raise Fault(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        name, place, text, unit, netlist = fields
        row = rows.get(name)
        if row is None:
            raise Fault(f"{where}: {name!r} is no row of the configuration")
        if unit != row.unit:
            raise Fault(f"{where}: unit {unit!r}, the row's is {row.unit!r}")
        if netlist not in ("schematic", "configured", "layout"):
            raise Fault(f"{where}: netlist {netlist!r} is none of schematic, configured, layout")
        corner, sample, statistic, point = parse_where(place, corners, where)
        if point != row.at:
            raise Fault(f"{where}: {name} at {place!r}, the row's point is {point_text(row.at) or 'its corner alone'}")
        value = parse_number(text, where)
        entry = found.setdefault(name, {}).setdefault(corner, {"numbers": [], "samples": set(), "statistic": statistic, "netlist": netlist})
        if entry["statistic"] != statistic or entry["netlist"] != netlist:
            raise Fault(f"{where}: {name} at {corner} is given in two ways")
        if sample is not None:
            if sample in entry["samples"]:
                raise Fault(f"{where}: sample {sample} of {name} is given twice")
            entry["samples"].add(sample)
        elif statistic is None and entry["numbers"]:
            raise Fault(f"{where}: {name} at {corner} is given twice")
        entry["numbers"].append(value)
    for name, by_corner in found.items():
        check_row_values(rows[name], by_corner, path)
    return found, run_name


def parse_where(text, corners, where):
    # 'corner', 'corner sample N' or 'corner, STATISTIC of N samples', the corner followed by any 'NAME=NUMBER' of a row's at
    match = re.fullmatch(r"(\w[\w.+-]*)((?: [a-z_]\w*=[-+0-9.eE]+)*)"
                         r"(?: sample (\d+)|, (mean|sigma|sigma/mean|3sigma) of (\d+) samples)?", text)
    if not match or match[1] not in corners:
        raise Fault(f"{where}: cannot read the place {text!r}")
    point = {}
    for pair in match[2].split():
        key, number = pair.split("=")
        point[key] = parse_number(number, where)
    statistic = (match[4], int(match[5])) if match[4] else None
    return match[1], int(match[3]) if match[3] else None, statistic, point


def point_text(point):
    return " ".join(f"{key}={value:g}" for key, value in point.items())


def check_row_values(row, by_corner, path):
    # signoff writes every corner of a row, or none
    if sorted(by_corner) != sorted(row.corners):
        raise Fault(f"{path}: row {row.name} has values at {', '.join(by_corner)}, its corners are {', '.join(row.corners)}")
    for corner, entry in by_corner.items():
        if row.statistic != "worst":
            if entry["statistic"] != (row.statistic, row.samples) or len(entry["numbers"]) != STATISTICS[row.statistic]:
                raise Fault(f"{path}: row {row.name} at {corner} is not the {row.statistic} of {row.samples} samples")
        elif row.samples:
            if entry["statistic"] or len(entry["samples"]) != row.samples:
                raise Fault(f"{path}: row {row.name} at {corner} has {len(entry['samples'])} samples, the row has {row.samples}")
        elif entry["statistic"] or entry["samples"]:
            raise Fault(f"{path}: row {row.name} at {corner} has samples, the row has none")


def read_printed(folder, figure, corner):
    # a bench prints its figures as 'name = number'
    bench, name = figure.split(".", 1)
    path = os.path.join(folder, bench, corner, "command.log")
    values = []
    try:
        with open(path) as lines:
            for line in lines:
                fields = line.split()
                if len(fields) == 3 and fields[0] == name and fields[1] == "=":
                    values.append(parse_number(fields[2], path))
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    if not values:
        raise Fault(f"{path}: no line '{name} = number'")
    if len(set(values)) > 1:
        raise Fault(f"{path}: {name} is printed {len(values)} times with different values")
    return values[0]


class FolderPrints:
    """Printed figures read from the run's bench logs, and kept for the prints file."""

    def __init__(self, folder):
        self.folder, self.used = folder, {}

    def get(self, figure, corner):
        self.used[figure, corner] = read_printed(self.folder, figure, corner)
        return self.used[figure, corner]

    def finish(self):
        pass


class FilePrints:
    """Printed figures kept in a file by an earlier --take."""

    def __init__(self, path):
        self.path = path
        self.run_name, lines, skipped = read_comments(path)
        table = csv.reader(lines)
        header = next(table, None)
        if header != PRINTED_COLUMNS:
            raise Fault(f"{path}: header {','.join(header or [])}, expected {','.join(PRINTED_COLUMNS)}")
        self.figures, self.used = {}, set()
        for number, fields in enumerate(table, 2 + skipped):
            where = f"{path}:{number}"
            if len(fields) != len(PRINTED_COLUMNS):
                raise Fault(f"{where}: {len(fields)} fields, expected {len(PRINTED_COLUMNS)}")
            figure, corner, text = fields
            if not re.fullmatch(r"\w+\.\w+", figure) or corner not in CORNERS:
                raise Fault(f"{where}: cannot read the figure {figure!r} at {corner!r}")
            if (figure, corner) in self.figures:
                raise Fault(f"{where}: {figure} at {corner} is given twice")
            self.figures[figure, corner] = parse_number(text, where)

    def get(self, figure, corner):
        if (figure, corner) not in self.figures:
            raise Fault(f"{self.path}: no {figure} at {corner}")
        self.used.add((figure, corner))
        return self.figures[figure, corner]

    def finish(self):
        if unused := sorted(set(self.figures) - self.used):
            raise Fault(f"{self.path}: {unused[0][0]} at {unused[0][1]} is taken by no figure of the extras")


# Figures of the extras file

class Extra:
    def __init__(self, entry, rows, path):
        known = {"name", "label", "unit", "limit", "after"}
        if unknown := set(entry) - known:
            raise Fault(f"{path}: extra {entry.get('name')!r} has unknown keys {', '.join(sorted(unknown))}")
        for key in ("name", "label", "limit"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise Fault(f"{path}: an extra needs {key}")
        self.name, self.label, self.limit = entry["name"], entry["label"], entry["limit"]
        self.unit = entry.get("unit", "")
        if self.unit not in DECIMALS and self.unit:
            raise Fault(f"{path}: extra {self.name}: no format for the unit {self.unit!r}")
        self.after = entry.get("after")
        if self.after is not None and self.after not in rows:
            raise Fault(f"{path}: extra {self.name} goes after {self.after}, which is no row")
        if self.name in rows:
            raise Fault(f"{path}: extra {self.name} has the name of a row")


def read_extras(path, rows, corners, values, prints, run_name, check=False):
    data = read_toml(path)
    if unknown := set(data) - {"source", "status", "condition", "extra", "figure"}:
        raise Fault(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    sources = data.get("source", {})
    if unknown := set(sources) - {"bench", "row"}:
        raise Fault(f"{path}: [source] has unknown keys {', '.join(sorted(unknown))}")
    for kind, table in sources.items():
        if not isinstance(table, dict):
            raise Fault(f"{path}: source.{kind} maps names to sources")
        for name, source in table.items():
            check_source(source, f"{path}: source of {kind} {name}")
            if kind == "row" and name not in rows:
                raise Fault(f"{path}: source of {name}, which is no row")
    notes = data.get("status", {})
    for name, note in notes.items():
        if name not in rows or not isinstance(note, str) or not note:
            raise Fault(f"{path}: [status] takes a row's name and words, not {name} = {note!r}")
    conditions = data.get("condition", {})
    for name, words in conditions.items():
        if name not in rows or not isinstance(words, str) or not words:
            raise Fault(f"{path}: [condition] takes a row's name and words, not {name} = {words!r}")
    extras = {}
    for entry in data.get("extra", []):
        if not isinstance(entry, dict):
            raise Fault(f"{path}: extra entries are tables")
        extra = Extra(entry, rows, path)
        if extra.name in extras:
            raise Fault(f"{path}: extra {extra.name} is written twice")
        extras[extra.name] = extra
    figures = {}
    for entry in data.get("figure", []):
        if not isinstance(entry, dict):
            raise Fault(f"{path}: figure entries are tables")
        for corner, cell in read_figure(entry, rows, extras, corners, prints, run_name, path, check):
            name = entry["row"]
            if corner in values.get(name, {}):
                raise Fault(f"{path}: {name} at {corner} is in the values of {run_name} too")
            if corner in figures.setdefault(name, {}):
                raise Fault(f"{path}: {name} at {corner} is given twice")
            figures[name][corner] = cell
    return sources, notes, conditions, extras, figures


def check_source(source, where):
    if not isinstance(source, str) or any(part not in SOURCES for part in source.split(" and ")):
        raise Fault(f"{where}: {source!r} is not a source ({', '.join(SOURCES)}, joined by 'and')")


def read_figure(entry, rows, extras, corners, prints, run_name, path, check=False):
    known = {"row", "corners", "printed", "values", "text", "samples", "note", "source", "run"}
    name = entry.get("row")
    where = f"{path}: figure of {name}"
    if unknown := set(entry) - known:
        raise Fault(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    if name not in rows and name not in extras:
        raise Fault(f"{where}: no row or extra has that name")
    unit = rows[name].unit if name in rows else extras[name].unit
    check_source(entry.get("source"), where)
    given = [key for key in ("printed", "values", "text") if key in entry]
    if len(given) != 1:
        raise Fault(f"{where} needs one of printed, values and text")
    kind = given[0]

    # printed figures belong to the signoff run, the others name their run
    if kind == "printed":
        if "run" in entry:
            raise Fault(f"{where}: a printed figure is of {run_name}, so it names no run")
        if not re.fullmatch(r"\w+\.\w+", entry["printed"]):
            raise Fault(f"{where}: printed takes BENCH.NAME")
        chosen = entry.get("corners")
        if not chosen or not isinstance(chosen, list):
            raise Fault(f"{where} needs a list of corners")
        if check:
            by_corner = {corner: [0.0] for corner in chosen}
        else:
            by_corner = {corner: [prints.get(entry["printed"], corner)] for corner in chosen}
        run = run_name
    else:
        if not isinstance(entry.get("run"), str) or not entry["run"]:
            raise Fault(f"{where} needs its run")
        if "corners" in entry:
            raise Fault(f"{where}: the corners are the keys of {kind}")
        by_corner = entry[kind]
        if not isinstance(by_corner, dict) or not by_corner:
            raise Fault(f"{where}: {kind} maps corners to figures")
        run = entry["run"]
    for corner, figure in list(by_corner.items()):
        if corner not in corners:
            raise Fault(f"{where}: no corner {corner}")
        if kind == "text":
            if not isinstance(figure, str) or not figure:
                raise Fault(f"{where}: text at {corner} is not words")
        else:
            numbers = figure if isinstance(figure, list) else [figure]
            if not numbers or not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in numbers):
                raise Fault(f"{where}: the figure at {corner} is not a number or a list of numbers")
            by_corner[corner] = [float(number) for number in numbers]
    for corner, figure in by_corner.items():
        if kind == "text":
            text = figure
            numbers = []
        else:
            text = format_numbers(figure, unit, entry.get("samples"))
            numbers = figure
        if entry.get("note"):
            text += f" {entry['note']}"
        yield corner, {"text": text, "numbers": numbers, "source": entry["source"], "run": run}


# Formatting

def format_number(value, unit, signed=False):
    decimals = DECIMALS.get(unit, 3)
    if decimals == 0:
        if value != int(value):
            raise Fault(f"{value} {unit} is not a whole number")
        text = f"{int(value):,}" if abs(value) >= 10000 else f"{int(value)}"
    else:
        # round the printed number half up, as a reader would
        step = decimal.Decimal(1).scaleb(-decimals)
        text = str(decimal.Decimal(repr(value)).quantize(step, rounding=decimal.ROUND_HALF_UP))
        if text.lstrip("-").strip("0.") == "":
            text = text.lstrip("-")
    if signed and value > 0:
        text = "+" + text
    return text


def with_unit(text, unit):
    if not unit:
        return text
    if text == "1":
        unit = SINGULAR.get(unit, unit)
    return text + unit if unit == "%" else f"{text} {unit}"


def format_numbers(numbers, unit, samples=None):
    if len(numbers) == 1:
        text = with_unit(format_number(numbers[0], unit), unit)
    else:
        signed = min(numbers) < 0 < max(numbers)
        text = with_unit(f"{format_number(min(numbers), unit, signed)} to {format_number(max(numbers), unit, signed)}", unit)
    if samples:
        text += f" over {samples} mismatch samples"
    return text


def format_value(row, entry):
    numbers = entry["numbers"]
    if entry["statistic"]:
        statistic, count = entry["statistic"]
        words = {"3sigma": "mean and 3 sigma", "sigma": "sigma", "mean": "mean", "sigma/mean": "sigma over mean"}[statistic]
        signed = statistic == "3sigma" and min(numbers) < 0 < max(numbers)
        low, high = (format_number(number, row.unit, signed) for number in (min(numbers), max(numbers)))
        text = low if len(numbers) == 1 else f"{low} and {high}"
        return with_unit(text, row.unit) + f", {words} of {count} samples"
    return format_numbers(numbers, row.unit, row.samples or None)


def limit_text(row):
    number = lambda value: f"{value:g}"
    if row.min is not None and row.max is not None:
        text = f"within {number(row.max)}" if row.min == -row.max else f"{number(row.min)} to {number(row.max)}"
        text = with_unit(text, row.unit)
    elif row.min is not None:
        text = "at least " + with_unit(number(row.min), row.unit)
    elif row.max is not None:
        text = with_unit(number(row.max), row.unit) if row.max == 0 else "at most " + with_unit(number(row.max), row.unit)
    else:
        text = "no limit"
    if row.statistic == "3sigma":
        text += f", mean and 3 sigma of {row.samples} samples"
    elif row.samples:
        text += f", {row.samples} mismatch samples"
    if len(row.corners) < row.every_corner:
        text += " at " + " and ".join(row.corners)
    if row.stretch:
        text += " (stretch)"
    return text


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# Table contents

class Line:
    """One table row: cells by corner, the sources and runs they come from, and a status."""

    def __init__(self, key, label, limit, cells, parts, status, condition=""):
        self.key, self.label, self.limit, self.cells, self.parts, self.status = key, label, limit, cells, parts, status
        self.condition = condition


def source_of(row, entry, sources):
    if row.name in sources.get("row", {}):
        return sources["row"][row.name]
    if row.bench in sources.get("bench", {}):
        return sources["bench"][row.bench]
    if entry["netlist"] in NETLIST_SOURCES:
        return NETLIST_SOURCES[entry["netlist"]]
    raise Fault(f"row {row.name}: the run used the configured netlist, so doc/results_extra.toml must name the source of bench {row.bench}")


def group_parts(sourced, corners):
    # group the corners by source and run, in corner order
    parts = []
    for corner in corners:
        if corner not in sourced:
            continue
        key = sourced[corner]
        for part in parts:
            if part[0] == key:
                part[1].append(corner)
                break
        else:
            parts.append((key, [corner]))
    return parts


def spec_line(row, corners, values, figures, sources, notes, conditions, pending, run_name):
    cells, sourced, judged, other = {}, {}, [], []
    measured = values.get(row.name, {})
    for corner in corners:
        if corner in measured:
            cells[corner] = format_value(row, measured[corner])
            sourced[corner] = (source_of(row, measured[corner], sources), run_name)
            if corner in row.corners:
                judged.extend(measured[corner]["numbers"])
        elif corner in figures.get(row.name, {}):
            figure = figures[row.name][corner]
            cells[corner] = figure["text"]
            sourced[corner] = (figure["source"], figure["run"])
            if corner in row.corners:
                other.extend(figure["numbers"])
        elif corner in row.corners:
            cells[corner] = "not measured"
        else:
            cells[corner] = "not in the row"

    # judge the signoff run's values, or else the other runs' figures
    if judged:
        status = "met" if all(map(row.within, judged)) else "missed"
    elif other:
        status = ("met" if all(map(row.within, other)) else "missed") + " in another run"
    else:
        status = "not measured"
    if row.stretch:
        status += " (stretch)"
    if row.name in notes:
        status += ", " + notes[row.name]
    if row.name in pending:
        status += ", pending"
    label = row.about or row.name.replace("_", " ")
    if row.name in conditions:
        label += "; " + conditions[row.name]
    label += f" (`{row.name}`)"
    return Line(row.name, label, limit_text(row), cells, group_parts(sourced, corners), status,
                conditions.get(row.name, ""))


def extra_line(extra, corners, figures):
    cells, sourced = {}, {}
    for corner in corners:
        figure = figures.get(extra.name, {}).get(corner)
        if figure:
            cells[corner] = figure["text"]
            sourced[corner] = (figure["source"], figure["run"])
        else:
            cells[corner] = "not run"
    if not sourced:
        raise Fault(f"extra {extra.name} has no figure")
    return Line(extra.name, extra.label, extra.limit, cells, group_parts(sourced, corners), "")


def table_lines(rows, corners, values, figures, extras, sources, notes, conditions, pending, run_name):
    after = {}
    for extra in extras.values():
        after.setdefault(extra.after, []).append(extra)
    lines = []
    for row in rows.values():
        lines.append(spec_line(row, corners, values, figures, sources, notes, conditions, pending, run_name))
        lines += [extra_line(extra, corners, figures) for extra in after.pop(row.name, [])]
    lines += [extra_line(extra, corners, figures) for extra in after.pop(None, [])]
    return lines


def part_text(parts, corners, join):
    # a row from one source and run needs no corner names
    if len(parts) == 1:
        return join(*parts[0][0])
    return "; ".join(f"{join_words(names)}: {join(*key)}" for key, names in parts)


# Documents

def markdown_cell(text):
    return text.replace("|", r"\|")


def origin_text(run_name, values, extras, literal):
    quote = lambda text: f"{literal}{text}{literal}"
    return (f"Generated by {quote('tools/results_tables.py')} ({quote('make tables')}) from {quote(values)}, "
            f"the values of {run_name}, and {quote(extras)}.")


def readme_region(lines, corners, rows, run_name, origin):
    out = [
        f"{origin} Every figure is of {run_name} unless its row names another run.",
        "",
        "| figure | " + " | ".join(corners) + " | specification | source and run |",
        "|---" * (len(corners) + 3) + "|",
    ]
    for line in lines:
        if not line.parts:
            sources = f"{run_name}: not measured"
        else:
            sources = part_text(line.parts, corners, lambda source, run: f"{source}, {run}")
        limit = ("own row, " if line.key in rows and rows[line.key].own else "") + line.limit
        cells = [line.label, *(line.cells[corner] for corner in corners), limit, sources]
        out.append("| " + " | ".join(map(markdown_cell, cells)) + " |")
    return out


def datasheet_region(lines, corners, rows, run_name, origin, quoted):
    headings = ["Row", "Limit", *(corner.capitalize() for corner in corners), "Source", "Run", "Status"]
    out = [
        origin,
        f"Every figure is of {run_name} unless its run column names another run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: " + " ".join(["14", "13", *["11"] * len(corners), "10", "20", "10"]),
        "",
    ]
    for index, heading in enumerate(headings):
        out.append(("   * - " if index == 0 else "     - ") + heading)
    for line in lines:
        if line.key not in rows:
            continue
        row = rows[line.key]
        if line.parts:
            sources = [source for (source, _), _ in line.parts]
            if len(set(sources)) == 1:
                source_cell = sources[0]
            else:
                source_cell = "; ".join(f"{join_words(names)}: {source}" for (source, _), names in line.parts)
            run_cell = part_text(line.parts, corners, lambda source, run: run)
            if len({run for (_, run), _ in line.parts}) == 1:
                run_cell = line.parts[0][0][1]
        else:
            source_cell, run_cell = "none", f"{run_name}, not measured"
        name = f"``{row.name}``" + (" (own row)" if row.own else "")
        if line.condition:
            name += ", " + line.condition
        cells = [name, line.limit, *(line.cells[corner] for corner in corners), source_cell, run_cell, line.status]
        for index, cell in enumerate(cells):
            out.append(("   * - " if index == 0 else "     - ") + rst_cell(cell))
    if quoted:
        out.append("")
        out += quoted
    return out


# Figures quoted in the datasheet's prose

QUOTE = re.compile(r"\|(?:([a-z][a-z0-9_]*) (typical|slow|fast)|results run)\|")


def quoted_figures(text, lines, corners, run_name, path, check=False):
    """Substitution definitions for every |ROW CORNER| and |results run| that the prose holds."""
    by_key = {line.key: line for line in lines}
    prose = "\n".join(line for line in text.split("\n") if not line.startswith(".. |"))
    definitions = {}
    for match in QUOTE.finditer(prose):
        if match[0] in definitions:
            continue
        if match[1] is None:
            definitions[match[0]] = run_name
            continue
        name, corner = match[1], match[2]
        line = by_key.get(name)
        if line is None or corner not in corners:
            raise Fault(f"{path}: the prose quotes {match[0]}, which no table row holds")
        runs = [run for (_, run), names in line.parts if corner in names]
        if not runs and check:
            continue
        if not runs:
            raise Fault(f"{path}: the prose quotes {match[0]}, which is {line.cells[corner]}")
        figure = line.cells[corner] + ("" if runs[0] == run_name else f" ({runs[0]})")
        definitions[match[0]] = rst_cell(figure)
    return [f".. {name} replace:: {figure}" for name, figure in definitions.items()]


# Open items

def rst_text(text):
    # escape what docutils would read as markup in plain words
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)


def open_items_region(items):
    out = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 76",
        "",
        "   * - Item",
        "     - State",
    ]
    for key, reason in items:
        out += [f"   * - ``{key}``", f"     - {rst_text(reason)}"]
    return out


def rst_cell(text):
    # code spans of the markdown form become literals
    return re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", text)


def read_document(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")


def replace_region(text, path, begin, end, body):
    text = text.split("\n")
    starts = [index for index, line in enumerate(text) if line.startswith(begin)]
    ends = [index for index, line in enumerate(text) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise Fault(f"{path}: needs one line beginning '{begin}' and, after it, one line '{end}' (found {len(starts)} and {len(ends)})")
    return "\n".join(text[: starts[0] + 1] + [""] + body + [""] + text[ends[0]:])


def kept_values(source, given, run_name):
    text = read_document(source)
    return (f"# Values of the signoff run behind the results tables, taken in by make tables (tools/results_tables.py --take {given})\n"
            f"{RUN_LINE}{run_name}\n" + text)


def kept_prints(prints, run_name):
    lines = ["# Figures that the same run's benches printed and doc/results_extra.toml takes, taken in by make tables",
             f"{RUN_LINE}{run_name}", ",".join(PRINTED_COLUMNS)]
    lines += [f"{figure},{corner},{value!r}" for (figure, corner), value in sorted(prints.used.items())]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--take", metavar="VALUES", help="a signoff run's spec/values.csv, taken into --values and --printed")
    parser.add_argument("--values", default="doc/results_values.csv", help="the kept values of the run behind the tables")
    parser.add_argument("--printed", default="doc/results_printed.csv", help="the kept figures that the run's benches printed")
    parser.add_argument("--run", help="the name of the run, as the tables give it (for example 'CI of NAME'), needed with --take")
    parser.add_argument("--run-folder", help="read printed figures from this spec folder's bench logs (default with --take: the values file's folder)")
    parser.add_argument("--config", default="signoff/saulane.toml")
    parser.add_argument("--extras", default="doc/results_extra.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--root", default=ROOT, help="the project's root, where the other paths start")
    parser.add_argument("--output", help="write the documents into this folder instead of in place")
    parser.add_argument("--compare", action="store_true",
                        help="write nothing, and fail when a document differs from what the kept files give")
    parser.add_argument("--check", action="store_true",
                        help="read the configuration, the extras, the pending list and the markers, and write nothing")
    args = parser.parse_args()
    if args.take and not (args.run and args.run.strip()):
        parser.error("--take needs --run, the run's name")
    if args.take and (args.compare or args.check):
        parser.error("--take writes, so it takes neither --compare nor --check")
    place = lambda path: os.path.join(args.root, path)

    try:
        # Read the specification, the open items, the run and the other figures
        config_name, corners, rows = read_configuration(place(args.config), args.root)
        items = read_pending(place(args.pending))
        pending = pending_rows(items, config_name)
        print(f"results_tables: {len(rows)} rows in {args.config}, {len(items)} open items in {args.pending}")
        if args.check:
            values, run_name, prints = {}, "the check", None
        elif args.take:
            print(f"results_tables: taking the values of {args.run} from {args.take}")
            if read_document(place(args.take)).startswith("#"):
                raise Fault(f"{args.take}: already a kept file, take the run's own values file")
            values, _ = read_values(place(args.take), rows, corners)
            run_name = args.run.strip()
            prints = FolderPrints(place(args.run_folder) if args.run_folder else os.path.dirname(place(args.take)))
        else:
            values, kept_name = read_values(place(args.values), rows, corners)
            run_name = args.run or kept_name
            if not run_name:
                raise Fault(f"{args.values}: no line '{RUN_LINE}NAME', and no --run")
            if args.run and kept_name and args.run != kept_name:
                raise Fault(f"{args.values} holds {kept_name}, not {args.run}")
            print(f"results_tables: values of {run_name} from {args.values}")
            if args.run_folder:
                prints = FolderPrints(place(args.run_folder))
            else:
                prints = FilePrints(place(args.printed))
                if prints.run_name != run_name:
                    raise Fault(f"{args.printed} holds the prints of {prints.run_name}, not of {run_name}")
        sources, notes, conditions, extras, figures = read_extras(place(args.extras), rows, corners, values, prints, run_name, args.check)
        if prints:
            prints.finish()
        missing = [name for name in rows if name not in values]
        if missing and not args.check:
            print(f"results_tables: not measured in {run_name}: {', '.join(missing)}")

        # Write both tables, the datasheet's quoted figures and its open items
        lines = table_lines(rows, corners, values, figures, extras, sources, notes, conditions, pending, run_name)
        readme = read_document(place(args.readme))
        datasheet = read_document(place(args.datasheet))
        quoted = quoted_figures(datasheet, lines, corners, run_name, args.datasheet, args.check)
        readme = replace_region(readme, args.readme, README_BEGIN, README_END,
                                readme_region(lines, corners, rows, run_name, origin_text(run_name, args.values, args.extras, "`")))
        datasheet = replace_region(datasheet, args.datasheet, DATASHEET_BEGIN, DATASHEET_END,
                                   datasheet_region(lines, corners, rows, run_name, origin_text(run_name, args.values, args.extras, "``"), quoted))
        datasheet = replace_region(datasheet, args.datasheet, OPEN_BEGIN, OPEN_END, open_items_region(items))
        written = [(args.readme, readme), (args.datasheet, datasheet)]
        if args.take:
            written = [(args.values, kept_values(place(args.take), args.take, run_name)),
                       (args.printed, kept_prints(prints, run_name))] + written
    except Fault as error:
        sys.exit(f"results_tables: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        sys.exit(f"results_tables: an input is not laid out as expected ({type(error).__name__}: {error})")
    if args.check:
        print(f"results_tables: {args.config}, {args.extras}, {args.pending} and the markers of {args.readme} and {args.datasheet} read")
        return

    # Compare with the committed documents
    if args.compare:
        differ = []
        for path, text in written[-2:]:
            committed = read_document(place(path))
            if committed != text:
                differ.append(path)
                sys.stdout.writelines(difflib.unified_diff(committed.splitlines(True), text.splitlines(True),
                                                           f"{path} (committed)", f"{path} (from {args.values})"))
        if differ:
            sys.exit(f"results_tables: {' and '.join(differ)} differ from the tables of {args.values}")
        print(f"results_tables: {args.readme} and {args.datasheet} equal the tables of {args.values}")
        return

    # Keep the run's values and prints, then write the documents
    for path, text in written:
        target = os.path.join(args.output, os.path.basename(path)) if args.output else place(path)
        with open(target, "w") as stream:
            stream.write(text)
        print(f"results_tables: wrote {target}")


if __name__ == "__main__":
    main()
