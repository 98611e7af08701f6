#!/usr/bin/env python3
"""Front-end datasheet tables and plots"""

import argparse
import csv
import dataclasses
import datetime
import fnmatch
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gougetiming import ladder, landau, posts, rawfile, waveform  # noqa: E402

SCRIPT = "doc/datasheet.py"
CONFIG = Path("signoff/frontend.toml")
PENDING = Path("signoff/pending")
DATASHEET = Path("doc/datasheet.md")
README = Path("README.md")
PLOTS = Path("doc/plots")
LAYOUT_PICTURE = "core_layout.png"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

LADDER_COLUMNS = ("charge_fc", "raw", "firings", "toa_ns", "tot_ns")
MODEL_COLUMNS = ("charge_fc", "toa_ns", "tot_ns", "b", "sigma_le_ps", "sigma_te_ps", "le_term_ps",
                 "te_term_ps", "toa_bin_ps", "tot_bin_ps", "discri_ps", "landau_ps", "total_ps")
TRANSFER_COLUMNS = ("code", "vout_v", "inl_lsb", "dnl_lsb")
CODES_COLUMNS = ("code", "vout_v")
RECOVERY_FIGURES = (("5 pC", "toa_shift_5pc_ps"), ("60 pC", "toa_shift_60pc_ps"))

# figures that a bench takes from the Python model, and benches on schematic cells only
MODEL_FIGURES = {"model.time_walk_residual_ps", "model.agreement_pct"}
SCHEMATIC_FIGURES = {"noise.vn_vref_mv"}
SCHEMATIC_BENCHES = {"dc", "dac"}
CORE_ONLY_BENCHES = {"loop", "core_noise"}

# jitter terms of the model, with their legend labels
TERMS = (("le_term_ps", "leading edge, (1+b) sigma LE"), ("te_term_ps", "trailing edge, b sigma TE"),
         ("toa_bin_ps", "TOA bin"), ("tot_bin_ps", "TOT bin"), ("discri_ps", "discriminator"),
         ("landau_ps", "Landau"), ("total_ps", "total"))
OPTIONAL_TERMS = (("twr_ps", "time-walk residual"),)

# residual of the walk fit that the datasheet locates in charge
WALK_LIMIT_PS = 50.0
WALK_POINTS = 2000

FIGURE_SIZE = (6.0, 4.0)
DPI = 100


class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


# configuration

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    origin: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    at: dict = dataclasses.field(default_factory=dict)
    corners: list = dataclasses.field(default_factory=list)
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        bounds = [f"at least {self.min:g}{unit}" if self.min is not None else "",
                  f"at most {self.max:g}{unit}" if self.max is not None else ""]
        return ", ".join(bound for bound in bounds if bound)

    def margin(self, value):
        """Distance inside the nearer bound; negative outside."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    @property
    def settings(self):
        words = []
        for key, value in sorted(self.at.items()):
            values = value if isinstance(value, list) else [value]
            words.append(f"{key} " + " and ".join(f"{one:g}" if isinstance(one, float) else str(one)
                                                   for one in values))
        if self.samples:
            words.append(f"{self.statistic} of {self.samples} samples")
        return ", ".join(words) or "default"


def read_config(path, root=ROOT):
    """Rows, corners and bench names of a configuration after its includes."""
    full = root / path
    if not full.is_file():
        raise DatasheetError(f"{full} is missing")
    try:
        data = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{full}: {error}") from None

    includes = data.get("include", [])
    rows, corners, conditions, benches = [], [], {}, []
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(Path(include), root)
        rows += included["rows"]
        corners += included["corners"]
        conditions |= included["conditions"]
        benches += included["benches"]

    # take each row with the file that holds it
    fields = {field.name for field in dataclasses.fields(Row)}
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{full}: a [[spec]] row lacks its name or figure")
        entry = {key: value for key, value in spec.items() if key in fields}
        rows.append(Row(origin=str(path), **entry))
    for corner in data.get("corner", []):
        if not {"name", "vdd", "temp"} <= corner.keys():
            raise DatasheetError(f"{full}: a [[corner]] lacks its name, vdd or temp")
        corners.append(corner["name"])
        conditions[corner["name"]] = f"{corner['vdd']:g} V, {corner['temp']:g} C"
    benches += [bench["name"] for bench in data.get("bench", [])]
    if not corners:
        raise DatasheetError(f"{full} and its includes define no corner")
    return {"path": str(path), "rows": rows, "corners": corners, "conditions": conditions, "benches": benches}


def read_pending(path):
    """Open items of the pending list as {key: reason}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    items = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: item {key} gives no reason")
        items[key] = reason.strip()
    return items


def open_rows(rows, pending, name="frontend"):
    """Rows that the pending list holds open (keys NAME:spec:ROW, ROW may hold *), with the reason."""
    found = {}
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec" or not fnmatch.fnmatchcase(name, parts[0]):
            continue
        for row in rows:
            if fnmatch.fnmatchcase(row.name, parts[2].split("/")[0]):
                found.setdefault(row.name, reason)
    return found


# run folders

def read_values(path):
    """Rows of values.csv as (row, where, value, unit, netlist)."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number}: cannot parse {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not a finite number")
        values.append((line[0], line[1], value, line[3], line[4]))
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def read_table(path):
    """Rows of table.md as dicts of their columns, in order."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()

    def cells(number, line):
        parts = re.split(r"(?<!\\)\|", line)
        if len(parts) != len(TABLE_HEADER) + 2 or parts[0].strip() or parts[-1].strip():
            raise DatasheetError(f"{path}:{number}: cannot parse {line!r}")
        return [part.strip().replace("\\|", "|") for part in parts[1:-1]]

    if len(lines) < 2 or cells(1, lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    if set("".join(cells(2, lines[1]))) != {"-"}:
        raise DatasheetError(f"{path}:2: no separator line")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        row = dict(zip(TABLE_HEADER, cells(number, line)))
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{path}:{number}: a row without text or status")
        found.append(row)
    return found


def corner_of(where, corners, path):
    """The corner that a values.csv place starts with ('tt ib=3', 'tt, sigma of 20 samples')."""
    match = re.match(r"[^\s,]+", where)
    if not match or match.group() not in corners:
        raise DatasheetError(f"{path}: place {where!r} names no corner of the configuration")
    return match.group()


def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=False)
    except OSError as error:
        raise DatasheetError(f"signoff --version: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"signoff --version exited {result.returncode}")
    return result.stdout.strip()


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not {"version", "verdict", "checks"} <= report.keys():
        raise DatasheetError(f"{path}: no version, verdict and checks")
    return report


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def read_run(folder, config, version=None):
    """One signoff run or signoff sim folder: its identity, figures and verdicts."""
    spec = folder / "spec"
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    report_path = folder / "report.json"
    report = read_report(report_path) if report_path.exists() else None

    # name the table's rows by the configuration's own text for each
    titles = {}
    for row in config["rows"]:
        titles.setdefault(row.about or row.name, []).append(row.name)
    verdicts = {}
    for line in table:
        names = titles.get(line["Row"])
        if not names:
            raise DatasheetError(f"{spec / 'table.md'}: no row of the configuration reads {line['Row']!r}")
        if len(names) > 1:
            raise DatasheetError(f"rows {', '.join(names)} share the text {line['Row']!r}")
        verdicts[names[0]] = line

    known = {row.name for row in config["rows"]}
    figures = {}
    for name, where, value, unit, netlist in values:
        if name not in known:
            raise DatasheetError(f"{spec / 'values.csv'}: row {name} is not in the configuration")
        corner = corner_of(where, config["corners"], spec / "values.csv")
        figures.setdefault(name, []).append((corner, where, value))

    # note which cells ran extracted and which as schematics
    netlists = sorted((folder / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"{folder / 'netlists'} holds no netlist")
    schematic = sorted(path.name.removesuffix(".schematic.spice") for path in netlists
                       if path.name.endswith(".schematic.spice"))
    extracted = sorted(path.stem for path in netlists if not path.name.endswith(".schematic.spice"))

    # pending items of a sign-off are those of its report, else the project's list
    pending = {}
    if report:
        for item in report["checks"].get("spec", {}).get("items", []):
            if "pending" in item:
                pending[item["name"]] = item["pending"]
    texts = {}
    if report:
        texts = {item["name"]: item.get("text", "") for item in report["checks"].get("spec", {}).get("items", [])}

    return {
        "folder": folder,
        "kind": "signoff run" if report else "signoff sim",
        "date": stamp(report_path if report else spec / "values.csv"),
        "version": report["version"] if report else version or signoff_version(),
        "version_from": "report.json" if report else "signoff --version",
        "verdict": report["verdict"] if report else "none (a signoff sim run is not a sign-off)",
        "report": report,
        "figures": figures,
        "verdicts": verdicts,
        "pending": pending,
        "texts": texts,
        "corners": sorted({corner for points in figures.values() for corner, _, _ in points},
                          key=config["corners"].index),
        "extracted": extracted,
        "schematic": schematic,
    }


def merge_runs(runs, config):
    """Figures and verdicts of one or more run folders that cover different benches or corners."""
    figures, verdicts, pending, texts, seen = {}, {}, {}, {}, {}
    judged = {row.name: row.corners or config["corners"] for row in config["rows"]}
    for run in runs:
        for name, points in run["figures"].items():
            for corner, where, value in points:
                # a row held at fewer corners takes no figure from the others
                if corner not in judged[name]:
                    continue
                if (name, where) in seen:
                    raise DatasheetError(f"row {name} at {where} is in both {seen[(name, where)]} and {run['folder']}")
                seen[(name, where)] = run["folder"]
                figures.setdefault(name, []).append((corner, where, value))
        for name, line in run["verdicts"].items():
            if not set(run["corners"]) & set(judged[name]):
                continue
            if name in verdicts:
                verdicts[name] = merge_verdict(verdicts[name], line)
            else:
                verdicts[name] = line
        pending |= run["pending"]
        texts |= run["texts"]
    corners = sorted({corner for run in runs for corner in run["corners"]}, key=config["corners"].index)
    return {"figures": figures, "verdicts": verdicts, "pending": pending, "texts": texts, "corners": corners}


def merge_verdict(first, second):
    """The worse of two statuses of one row, from runs at different corners."""
    order = ("not measured", "missed", "met", "measured")
    rank = {word: index for index, word in enumerate(order)}
    return min(first, second, key=lambda line: rank.get(status_word(line["Status"]), 0))


def status_word(text):
    for word in ("not measured", "missed", "met", "measured"):
        if text.startswith(word):
            return word
    raise DatasheetError(f"table.md status {text!r} is not one that signoff writes")


def find_point(runs, bench, point):
    """The folder of one run of a bench (spec/BENCH/POINT) in any of the run folders, or None."""
    found = [run["folder"] / "spec" / bench / point for run in runs
             if (run["folder"] / "spec" / bench / point).is_dir()]
    if len(found) > 1:
        raise DatasheetError(f"bench {bench} at {point} ran in more than one folder: {', '.join(map(str, found))}")
    return found[0] if found else None


def need_point(runs, bench, point):
    folder = find_point(runs, bench, point)
    if folder is None:
        if len(runs) == 1:
            raise DatasheetError(f"{runs[0]['folder'] / 'spec' / bench / point} is missing")
        folders = ", ".join(str(run["folder"]) for run in runs)
        raise DatasheetError(f"spec/{bench}/{point} is missing from every run folder ({folders})")
    return folder


def read_columns(path, columns, blank=(), optional=()):
    """Columns of a CSV file as float arrays, with the optional ones that it has.

    Only the blank columns may hold empty cells, which read as NaN.
    """
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0]
    if missing := [column for column in columns if column not in header]:
        raise DatasheetError(f"{path}: the header lacks {', '.join(missing)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no data line")

    columns = [*columns, *(column for column in optional if column in header)]
    table = {column: [] for column in columns}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(header)}")
        for column in columns:
            text = line[header.index(column)].strip()
            if not text and column in blank:
                table[column].append(np.nan)
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {column} {text!r} is not a number") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {column} {text!r} is not a finite number")
            table[column].append(value)
    return {column: np.array(values) for column, values in table.items()}


def read_ladder(path):
    """Charges, firings, TOA and TOT of ladder.csv; a hit that did not fire has no edges."""
    columns = [column for column in LADDER_COLUMNS if column != "raw"]
    table = read_columns(path, columns, blank=("toa_ns", "tot_ns"))
    if np.any(np.diff(table["charge_fc"]) <= 0):
        raise DatasheetError(f"{path}: the charges do not rise")
    return table


def printed(path, name):
    """The one 'name = number' line of a log."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} lines for {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {found[0]!r} is not a finite number")
    return value


def recovery(runs, corners):
    """TOA shift of the 6 fC hit after each large hit, by corner, from the burst bench's post output."""
    shifts = {}
    for corner in corners:
        folder = need_point(runs, "burst", corner)
        shifts[corner] = {label: printed(folder / "post.log", name) for label, name in RECOVERY_FIGURES}
    return shifts


# tables

def number(value):
    return f"{value:.4g}"


def worst(row, numbers):
    """The value nearest to or furthest outside the row's bounds."""
    return min(numbers, key=row.margin)


def source(row, core):
    if row.figure in MODEL_FIGURES:
        return "model"
    if row.figure in SCHEMATIC_FIGURES or row.bench in SCHEMATIC_BENCHES:
        return "schematic"
    if row.bench in CORE_ONLY_BENCHES:
        return core
    return f"{core}, schematic discriminator"


def core_view(runs):
    views = {"core" in run["extracted"] for run in runs}
    if len(views) > 1:
        raise DatasheetError("some run folders simulated the core extracted and some as a schematic")
    return "extracted core" if views.pop() else "schematic core"


def status_of(row, merged):
    """Plain status of a row: met, missed, open or not measured, with (stretch)."""
    line = merged["verdicts"].get(row.name)
    if row.name in merged["pending"]:
        word = "open"
    elif line is None:
        word = "not run"
    else:
        word = status_word(line["Status"])
    return word + " (stretch)" * row.stretch


def corner_cells(row, merged, corners):
    """The worst figure of a row at each corner, marked where it misses."""
    points = merged["figures"].get(row.name, [])
    cells = []
    for corner in corners:
        numbers = [value for place, _, value in points if place == corner]
        if not numbers:
            cells.append("")
            continue
        value = worst(row, numbers)
        cells.append(number(value) + " (missed)" * (row.margin(value) < 0))
    return cells


def overall_worst(row, merged):
    points = merged["figures"].get(row.name, [])
    if not points:
        return None
    return min(points, key=lambda point: row.margin(point[2]))


def label(row):
    estimate = " (estimate)" if "jitter" in row.figure.rpartition(".")[2] else ""
    return f"`{row.name}`{estimate}"


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return text


def rows_table(rows, merged, corners, core):
    lines = [[label(row), row.limit, row.settings, *corner_cells(row, merged, corners),
              source(row, core), status_of(row, merged)] for row in rows]
    return markdown_table(["Row", "Limit", "Settings", *corners, "Source", "Status"], lines)


def definitions_table(rows):
    return markdown_table(["Row", "What it measures", "Figure"],
                          [[f"`{row.name}`", row.about or row.name, f"`{row.figure}`"] for row in rows])


def open_items(rows, merged):
    """A sentence for each row that is not met or is open, with its figure."""
    sentences = []
    for row in rows:
        status = status_of(row, merged)
        if status.startswith("met"):
            continue
        found = overall_worst(row, merged)
        figure = (f"its worst figure is {number(found[2])} {row.unit} at {found[1]}".replace("  ", " ")
                  if found else "it has no figure in this run")
        reason = merged["pending"].get(row.name)
        text = merged["texts"].get(row.name)
        words = {"open": "is open", "missed": "is missed", "not measured": "was not measured",
                 "not run": "was not run"}[status.removesuffix(" (stretch)")]
        measured = {corner for corner, _, _ in merged["figures"].get(row.name, [])}
        lacking = [corner for corner in merged["corners"] if corner in (row.corners or merged["corners"])
                   and corner not in measured]
        if found and lacking and status.startswith("not measured"):
            words = f"has no figure at {listing(lacking)}"
            figure = figure.replace("its worst figure", "its worst figure elsewhere")
        sentence = f"- `{row.name}` ({row.limit}{', a stretch row' * row.stretch}) {words}, and {figure}."
        if reason:
            sentence += f" The open item reads: {reason.rstrip('.')}."
        elif text and not found:
            sentence += f" signoff reports: {text}"
        sentences.append(sentence)
    return sentences or ["Every row of the run is met."]


def recovery_table(shifts):
    lines = [[corner, *(f"{values[label]:.0f}" for label, _ in RECOVERY_FIGURES)] for corner, values in shifts.items()]
    return markdown_table(["Corner", *(f"TOA shift after {label} (ps)" for label, _ in RECOVERY_FIGURES)], lines)


def run_table(runs, core):
    lines = []
    for run in runs:
        lines.append([f"`{run['folder']}`", run["kind"], run["date"], f"{run['version']} ({run['version_from']})",
                      run["verdict"],
                      ", ".join(run["corners"]),
                      ", ".join(run["extracted"]) or "none", ", ".join(run["schematic"]) or "none"])
    return markdown_table(["Folder", "Command", "Written", "Version", "Verdict", "Corners",
                           "Extracted cells", "Schematic cells"], lines)


def core_section(folder):
    """The drawn core's own sign-off, or a plain statement that it is absent."""
    report_path = folder / "report.json"
    if not report_path.exists():
        return [f"The core's own sign-off run (`{folder}`) is absent, so its DRC, LVS, area and "
                "output-noise figures are not shown here. You can make it with "
                "`signoff run signoff/core.toml`."]
    report = read_report(report_path)
    lines = [f"The core's own sign-off run (`{folder}`, {report['version']}, written {stamp(report_path)}) "
             f"ends in SIGNOFF {report['verdict']}."]
    checks = []
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        checks.append([name, check.get("status", ""), f"{passed} of {len(items)}"])
    lines += ["", *markdown_table(["Check", "Status", "Items passed"], checks)]
    areas = {name: value for name, value in report.get("figures", {}).items() if name.endswith("area_um2")}
    if areas:
        lines += ["", "The area is " + listing(f"{value:,.0f} um2 (`{name}`)" for name, value in areas.items()) + "."]
    else:
        lines += ["", "The core's report holds no area figure."]
    values_path = folder / "spec" / "values.csv"
    noise = [line for line in read_values(values_path) if line[0] == "core_output_noise"]
    if not noise:
        raise DatasheetError(f"{values_path} holds no core_output_noise")
    lines += ["", *markdown_table(["Row", "Place", "Figure", "Unit"],
                                  [[f"`{name}`", where, number(value), unit] for name, where, value, unit, _ in noise])]
    return lines


# plots

def figure(rows=1, shared=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    canvas, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=shared, squeeze=False)
    return pyplot, canvas, axes[:, 0]


def save(pyplot, canvas, path, runs):
    """Write a PNG of fixed size that says what made it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.tight_layout()
    folders = ", ".join(str(run["folder"]) for run in runs)
    canvas.savefig(path, dpi=DPI, metadata={"Software": SCRIPT,
                                           "Description": f"Generated by {SCRIPT} from {folders}"})
    pyplot.close(canvas)
    print(f"wrote {path}")


def plot_pulses(runs, corners, path):
    """FOL above its baseline after the 6 and 15 fC hits of the pulse bench, at each corner."""
    records = {}
    for corner in corners:
        raw = need_point(runs, "pulse", corner) / "pulse.raw"
        print(f"reading {raw}")
        try:
            plot = rawfile.plot_named(raw, "transient")
            records[corner] = (plot["time"], plot[posts.FOL])
        except (rawfile.RawFileError, KeyError) as error:
            raise DatasheetError(f"{raw}: {error}") from None

    pyplot, canvas, axes = figure(len(posts.HITS))
    for axis, (charge, start) in zip(axes, posts.HITS):
        for corner, (time, fol) in records.items():
            baseline = waveform.average(time, fol, start - 3e-9, start - 0.5e-9)
            window = (time >= start - 2e-9) & (time <= start + 20e-9)
            axis.plot((time[window] - start) * 1e9, (fol[window] - baseline) * 1e3, label=corner)
        axis.set_ylabel(f"FOL, {charge} fC (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("time after the hit (ns)")
    save(pyplot, canvas, path, runs)
    return []


def ladders(runs, corners):
    found = {}
    for corner in corners:
        path = need_point(runs, "model", corner) / "ladder.csv"
        print(f"reading {path}")
        found[corner] = read_ladder(path)
    return found


def plot_ladder(tables, runs, path):
    """TOA and TOT against charge on the transistor ladder."""
    pyplot, canvas, axes = figure(2)
    for corner, table in tables.items():
        axes[0].semilogx(table["charge_fc"], table["toa_ns"], marker=".", label=corner)
        axes[1].semilogx(table["charge_fc"], table["tot_ns"], marker=".", label=corner)
    axes[0].set_ylabel("TOA (ns)")
    axes[1].set_ylabel("TOT (ns)")
    axes[1].set_xlabel("charge (fC)")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    save(pyplot, canvas, path, runs)
    return [f"{corner} has {int(np.isnan(table['toa_ns']).sum())} hits that did not fire once"
            for corner, table in tables.items() if np.isnan(table["toa_ns"]).any()]


def walk_fit(table, sample_fc):
    """Cubic of TOA on TOT over the Landau sample, its residual at the ladder's hits in ps, and its rms."""
    charge, toa, tot = table["charge_fc"], table["toa_ns"], table["tot_ns"]
    toa_sample = ladder.interpolate(charge, toa, sample_fc)
    tot_sample = ladder.interpolate(charge, tot, sample_fc)
    fit = ladder.fit_cubic(tot_sample, toa_sample)
    residual_ps = (toa - fit(tot)) * 1e3
    return fit, residual_ps, ladder.residual_rms(tot_sample, toa_sample, fit) * 1e3


def residual_ranges(table, fit, limit_ps=WALK_LIMIT_PS, points=WALK_POINTS):
    """Charge ranges in fC over which the cubic's residual exceeds limit_ps.

    TOA and TOT are interpolated between the ladder's hits as the residual
    itself is, so a range's ends lie between hits.
    """
    charge = table["charge_fc"]
    grid = np.geomspace(charge[0], charge[-1], points)
    toa = ladder.interpolate(charge, table["toa_ns"], grid)
    tot = ladder.interpolate(charge, table["tot_ns"], grid)
    residual_ps = (toa - fit(tot)) * 1e3
    over = np.concatenate(([0], (np.abs(residual_ps) > limit_ps).astype(int), [0]))
    edges = np.flatnonzero(np.diff(over))
    return [(float(grid[start]), float(grid[stop - 1]), float(np.abs(residual_ps[start:stop]).max()))
            for start, stop in zip(edges[::2], edges[1::2])]


def range_text(ranges, limit_ps=WALK_LIMIT_PS):
    if not ranges:
        return f"stays within {limit_ps:g} ps"
    return "exceeds {:g} ps from {}".format(limit_ps, listing(
        f"{low:.3g} to {high:.3g} fC (largest {largest:.0f} ps)" for low, high, largest in ranges))


def plot_walk(tables, runs, path):
    """TOA against TOT with its cubic, and the residual of each ladder hit against its charge."""
    sample_fc = landau.sample()
    pyplot, canvas, axes = figure(2, shared=False)
    notes = []
    for corner, table in tables.items():
        if np.isnan(table["toa_ns"]).any():
            notes.append(f"{corner} is left out because a ladder hit did not fire exactly once")
            continue
        try:
            fit, residual_ps, rms_ps = walk_fit(table, sample_fc)
        except ladder.LadderError as error:
            raise DatasheetError(f"ladder at {corner}: {error}") from None
        line, = axes[0].plot(table["tot_ns"], table["toa_ns"], ".", label=f"{corner}, {rms_ps:.1f} ps rms")
        tot = np.linspace(table["tot_ns"].min(), table["tot_ns"].max(), 200)
        axes[0].plot(tot, fit(tot), color=line.get_color(), linewidth=0.8)
        axes[1].semilogx(table["charge_fc"], residual_ps, ".-", color=line.get_color())
        notes.append(f"at {corner} the residual {range_text(residual_ranges(table, fit))}")
    axes[0].set_ylabel("TOA (ns)")
    axes[0].set_xlabel("TOT (ns)")
    axes[1].set_ylabel("residual (ps)")
    axes[1].set_xlabel("charge (fC)")
    axes[0].legend(fontsize=8, title="rms over the Landau sample", title_fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(pyplot, canvas, path, runs)
    return notes


def plot_terms(runs, corners, path):
    """Jitter terms of the model against charge at tt, and the total at every corner."""
    tables = {}
    for corner in corners:
        source_path = need_point(runs, "model", corner) / "model_terms.csv"
        print(f"reading {source_path}")
        tables[corner] = read_columns(source_path, MODEL_COLUMNS, optional=[column for column, _ in OPTIONAL_TERMS])
    typical = "tt" if "tt" in tables else corners[0]
    terms = [(column, name) for column, name in TERMS + OPTIONAL_TERMS if column in tables[typical]]

    pyplot, canvas, axes = figure(1)
    axis = axes[0]
    order = np.argsort(tables[typical]["charge_fc"])
    for column, name in terms:
        axis.loglog(tables[typical]["charge_fc"][order], tables[typical][column][order],
                    linewidth=2 if column == "total_ps" else 1, label=f"{name} ({typical})")
    for corner, table in tables.items():
        if corner != typical:
            order = np.argsort(table["charge_fc"])
            axis.loglog(table["charge_fc"][order], table["total_ps"][order], "--", label=f"total ({corner})")
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("jitter term (ps rms)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    save(pyplot, canvas, path, runs)
    return []


def plot_dac(runs, corners, path):
    """Transfer and DNL of the DAC, with the codes simulated on transistors."""
    pyplot, canvas, axes = figure(2)
    for corner in corners:
        folder = need_point(runs, "dac", corner)
        print(f"reading {folder / 'dac_transfer.csv'} and {folder / 'dac_codes.csv'}")
        transfer = read_columns(folder / "dac_transfer.csv", TRANSFER_COLUMNS)
        codes = read_columns(folder / "dac_codes.csv", CODES_COLUMNS)
        line, = axes[0].plot(transfer["code"], transfer["vout_v"], linewidth=0.8, label=corner)
        axes[0].plot(codes["code"], codes["vout_v"], "o", markersize=3, color=line.get_color())
        axes[1].plot(transfer["code"], transfer["dnl_lsb"], linewidth=0.6, color=line.get_color())
    axes[0].set_ylabel("VTH (V)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(pyplot, canvas, path, runs)
    return []


# pages

def replace_between(text, name, body, path):
    """Text with the lines between a section's two marker comments replaced."""
    start = f"<!-- {name}: written by {SCRIPT} -->"
    end = f"<!-- end of {name} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise DatasheetError(f"{path} has no single pair of markers '{start}' and '{end}'")
    head, _, rest = text.partition(start)
    _, _, tail = rest.partition(end)
    return f"{head}{start}\n{body.strip()}\n{end}{tail}"


def plot_sections(runs, corners, config, pending, plots):
    """Write every plot whose inputs the run holds; say why any other is absent."""
    lines = []
    tables = {}

    def ladder_tables():
        if not tables:
            tables.update(ladders(runs, corners))
        return tables

    wanted = (
        ("fol_pulses.png", "FOL above its baseline after the 6 and 15 fC hits of the pulse bench "
         "(default settings, threshold 5 mV above baseline).", "pulse", None,
         lambda path: plot_pulses(runs, corners, path)),
        ("ladder.png", "TOA and TOT against charge on the transistor ladder of the model bench.",
         "model", None, lambda path: plot_ladder(ladder_tables(), runs, path)),
        ("walk.png", "TOA against TOT on the transistor ladder, with the cubic fitted over the Landau "
         "sample, and the residual of each ladder hit against its charge. Most of the sample lies "
         "below 50 fC, so the rms over the sample is far smaller than the residual of the largest hits.",
         "model", None,
         lambda path: plot_walk(ladder_tables(), runs, path)),
        ("jitter_terms.png", "Jitter terms of the model against charge, summed in quadrature to the "
         "total. The leading- and trailing-edge terms are estimates, vn over dV/dt.", "model", "model",
         lambda path: plot_terms(runs, corners, path)),
        ("dac.png", "Transfer and DNL of the threshold DAC from the model, with the codes simulated on "
         "transistors as points.", "dac", "dac", lambda path: plot_dac(runs, corners, path)),
    )
    for name, caption, bench, part, draw in wanted:
        path = plots / name
        if bench not in config["benches"]:
            print(f"skipping {name}: the configuration has no {bench} bench")
            lines += [f"{caption} Not drawn: the configuration has no `{bench}` bench yet.", ""]
            continue
        try:
            notes = draw(path)
        except DatasheetError as error:
            if part is None or part not in pending:
                raise
            print(f"not drawing {name}: {error}; {part} is open")
            lines += [f"{caption} Not drawn: {error}, and `{part}` is on the open list "
                      f"(`signoff/pending`: {pending[part]}).", ""]
            continue
        remark = "".join(f" Note that {note}." for note in notes)
        lines += [f"![{name.removesuffix('.png')}](plots/{name})", "", f"{caption}{remark}", ""]
    lines += [f"![core layout]({LAYOUT_PICTURE})", "",
              f"The drawn core, as `make layout` renders `build/gds/core.gds` into `doc/{LAYOUT_PICTURE}`.", ""]
    return lines


def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def readme_section(runs, merged, rows, config, core):
    """The README's results section: the specification's rows and the run that made them."""
    names = listing(f"`{run['folder']}`" for run in runs)
    kinds = listing(sorted({run["kind"] for run in runs}))
    versions = listing(sorted({run["version"] for run in runs}))
    dates = sorted({run["date"] for run in runs})
    written = f"between {dates[0]} and {dates[-1]}" if len(dates) > 1 else f"on {dates[0]}"
    corners = listing(f"{name} ({config['conditions'][name]})" for name in config["corners"])
    covered = listing(merged["corners"])
    lines = [f"The table below is written by `{SCRIPT}` from {names}, which {kinds} ({versions}) wrote {written}. "
             f"The corners are {corners}, and the run covers {covered}. The settings are the defaults "
             "unless a row names others. `doc/datasheet.md` gives every figure at every corner, the rows "
             "of the project's own and the plots.", ""]
    table = []
    for row in rows:
        found = overall_worst(row, merged)
        at_tt = [value for corner, _, value in merged["figures"].get(row.name, []) if corner == "tt"]
        table.append([label(row) + " (stretch)" * row.stretch, row.limit,
                      number(worst(row, at_tt)) if at_tt else "",
                      f"{number(found[2])} ({found[1]})" if found else "",
                      source(row, core), status_of(row, merged).removesuffix(" (stretch)")])
    lines += markdown_table(["Row", "Limit", "tt", "Worst (where)", "Source", "Status"], table)
    return "\n".join(lines)


def write_pages(runs, config, pending, core_folder, datasheet, readme, plots):
    merged = merge_runs(runs, config)
    corners = merged["corners"]

    # take the open rows from the project's list when no run is a sign-off
    if not any(run["report"] for run in runs):
        merged["pending"] = open_rows(config["rows"], pending)
    core = core_view(runs)
    specification = [row for row in config["rows"] if row.origin != config["path"]]
    own = [row for row in config["rows"] if row.origin == config["path"]]

    print("writing the tables")
    sections = {
        "run": "\n".join(run_table(runs, core)),
        "specification rows": "\n".join(rows_table(specification, merged, config["corners"], core)),
        "design rows": "\n".join(rows_table(own, merged, config["corners"], core)),
        "definitions": "\n".join(definitions_table(config["rows"])),
        "open rows": "\n".join(open_items(config["rows"], merged)),
        "recovery": "\n".join(recovery_table(recovery(runs, corners))),
        "core": "\n".join(core_section(core_folder)),
        "plots": "\n".join(plot_sections(runs, corners, config, pending, plots)),
    }

    if not datasheet.is_file():
        raise DatasheetError(f"{datasheet} is missing")
    text = datasheet.read_text()
    for name, body in sections.items():
        text = replace_between(text, name, body, datasheet)
    datasheet.write_text(text)
    print(f"wrote {datasheet}")

    if not readme.is_file():
        raise DatasheetError(f"{readme} is missing")
    text = replace_between(readme.read_text(), "results", readme_section(runs, merged, specification, config, core),
                           readme)
    readme.write_text(text)
    print(f"wrote {readme}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's tables and plots and the README's results")
    parser.add_argument("runs", nargs="*", type=Path, default=[Path("build/signoff/frontend")],
                        help="run folders of signoff run or signoff sim (default build/signoff/frontend)")
    parser.add_argument("--core", type=Path, default=Path("build/signoff/core"),
                        help="the core's own signoff run (default build/signoff/core)")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {CONFIG} and {PENDING}")
        config = read_config(CONFIG, arguments.root)
        pending = read_pending(arguments.root / PENDING)
        runs = []
        for folder in arguments.runs:
            print(f"reading the run in {folder}")
            runs.append(read_run(folder, config))
        write_pages(runs, config, pending, arguments.core, arguments.root / DATASHEET,
                    arguments.root / README, arguments.root / PLOTS)
    except (DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
