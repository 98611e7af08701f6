"""Crossings page from signoff sim runs"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunError(Exception):
    pass


def read_toml(path):
    """One configuration file after the files that it includes."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    specs, benches = [], []
    for include in includes:
        included = read_toml(ROOT / include)
        specs += included["spec"]
        benches += included["bench"]
    data["spec"] = specs + data.get("spec", [])
    data["bench"] = benches + data.get("bench", [])
    return data


def load_config(path):
    """The configuration with its includes, and its own corners apart."""
    with open(path, "rb") as handle:
        top = tomllib.load(handle)
    merged = read_toml(path)

    corners = top.get("corner", [])
    if not corners:
        raise RunError(f"{path} defines no corner of its own")
    wanted = top.get("vars", {}).get("benches", "").split()
    if not wanted:
        raise RunError(f"{path} lists no benches in [vars] benches")
    return {
        "specs": merged["spec"],
        "benches": [bench["name"] for bench in merged["bench"]],
        "corners": corners,
        "wanted": wanted,
    }


def read_values(path):
    """Rows of values.csv as (row, where, value, unit, netlist)."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise RunError(f"{path}:{line_number}: cannot parse {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise RunError(f"{path}:{line_number}: {line[2]!r} is not a number") from None
        values.append((line[0], line[1], value, line[3], line[4]))
    if not values:
        raise RunError(f"{path} holds no figure")
    return values


def read_table(path):
    """Rows of table.md by their text, each as a dict of the columns."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RunError(f"{path} holds no row")

    def cells(line_number, line):
        parts = line.split("|")
        if len(parts) != len(TABLE_HEADER) + 2 or parts[0].strip() or parts[-1].strip():
            raise RunError(f"{path}:{line_number}: cannot parse {line!r}")
        return [part.strip() for part in parts[1:-1]]

    if cells(1, lines[0]) != TABLE_HEADER:
        raise RunError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    if set("".join(cells(2, lines[1]))) != {"-"}:
        raise RunError(f"{path}:2: no separator line")

    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        row = dict(zip(TABLE_HEADER, cells(line_number, line)))
        if not row["Row"] or not row["Status"]:
            raise RunError(f"{path}:{line_number}: a row without text or status")
        rows[row["Row"]] = row
    return rows


def read_crossing(run, corner, specs):
    """Figures and verdicts of one crossing, keyed by row name."""
    folder = run / corner
    status_file = run / f"{corner}.status"
    if not status_file.is_file():
        raise RunError(f"{status_file} is missing")
    try:
        exit_code = int(status_file.read_text().strip())
    except ValueError:
        raise RunError(f"{status_file} holds no exit code") from None

    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")

    # name the table's rows by the configuration's own text for each
    titles = {}
    for spec in specs:
        titles.setdefault(spec.get("about", spec["name"]), []).append(spec["name"])
    verdicts = {}
    for title, row in table.items():
        names = titles.get(title)
        if not names:
            raise RunError(f"{folder}/spec/table.md: no row of the configuration reads {title!r}")
        if len(names) > 1:
            raise RunError(f"rows {', '.join(names)} share the text {title!r}")
        verdicts[names[0]] = row

    figures = {}
    for name, where, value, unit, netlist in values:
        if name not in verdicts:
            raise RunError(f"{folder}/spec/values.csv: row {name} is not in table.md")
        place, _, setting = where.partition(" ")
        if place != corner:
            raise RunError(f"{folder}/spec/values.csv: row {name} is at {where}, not at {corner}")
        if (name, setting) in figures:
            raise RunError(f"{folder}/spec/values.csv: row {name} has two figures at {where}")
        figures[(name, setting)] = (value, unit, netlist)

    missed = [name for name, row in verdicts.items() if not row["Status"].startswith("met")]
    if exit_code != 0 and not missed:
        raise RunError(f"signoff sim exited {exit_code} at {corner} with every row met; see {run}/{corner}.log")
    netlists = sorted(path.name for path in (folder / "netlists").glob("*.spice"))
    if not netlists:
        raise RunError(f"{folder}/netlists holds no netlist")
    return {"figures": figures, "verdicts": verdicts, "netlists": netlists, "exit": exit_code}


def read_run_file(run, name):
    path = run / name
    if not path.is_file() or not path.read_text().strip():
        raise RunError(f"{path} is missing or empty")
    return path.read_text().strip()


def number(value):
    return f"{value:.4g}"


def corner_text(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return [corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C", passives]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            marker = "   * -" if index == 0 else "     -"
            # escape a leading sign or percent, which docutils can take for a transition
            text = f"\\{cell}" if cell[:1] in ("-", "+", "%") else cell
            lines.append(f"{marker} {text}" if text != "" else marker)
    return lines


def render(config_path, config, run):
    corners = config["corners"]
    names = [corner["name"] for corner in corners]
    crossings = {}
    for name in names:
        print(f"reading the run at {name}")
        crossings[name] = read_crossing(run, name, config["specs"])

    started = read_run_file(run, "started")
    version = read_run_file(run, "version")
    benches = read_run_file(run, "benches").split()
    not_run = [bench for bench in config["wanted"] if bench not in benches]
    netlists = sorted({netlist for crossing in crossings.values() for netlist in crossing["netlists"]})

    # every row and setting in the configuration's order
    order = {spec["name"]: index for index, spec in enumerate(config["specs"])}
    keys = sorted(
        {key for crossing in crossings.values() for key in crossing["figures"]},
        key=lambda key: (order.get(key[0], len(order)), key[1]),
    )
    limits = {}
    for crossing in crossings.values():
        for name, row in crossing["verdicts"].items():
            limits.setdefault(name, (row["Limit"], row["Unit"]))

    figure_rows, misses = [], []
    for name, setting in keys:
        label = f"{name} ({setting})" if setting else name
        limit, unit = limits[name]
        cells = [f"``{label}``", limit, unit]
        for corner in names:
            found = crossings[corner]["figures"].get((name, setting))
            status = crossings[corner]["verdicts"].get(name, {}).get("Status", "")
            if found is None:
                cells.append("")
                continue
            text = number(found[0])
            worst_at = crossings[corner]["verdicts"][name]["Where"]
            if not status.startswith("met") and worst_at == " ".join(filter(None, (corner, setting))):
                text += " (missed)" if status.startswith("missed") else f" ({status})"
            cells.append(text)
        figure_rows.append(cells)

    for corner in names:
        for name, row in crossings[corner]["verdicts"].items():
            if row["Status"].startswith("met"):
                continue
            worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "no figure"
            if row["Least"] != row["Greatest"]:
                worst += f" (values from {row['Least']} to {row['Greatest']})"
            where = row["Where"] or corner
            misses.append(f"``{name}`` at {where}: {worst} against {row['Limit'] or 'no limit'}, {row['Status']}.")

    title = "Crossings"
    lines = [
        ".. Generated by crossings/generate.py from a run of make crossings; do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        "The corners of the sign-off run pair each process with its own supply,",
        "temperature and passives. The crossings below pull those apart. Every",
        f"bench of ``{config_path}`` that is listed in its ``benches`` entry is",
        "run once at each crossing by ``signoff sim``, outside CI, with no",
        "mismatch samples. The rows are those of the sign-off configuration. A",
        "row that the sign-off run holds at tt alone is run at every crossing",
        "here, because a corner given to ``signoff sim`` replaces the row's own",
        "list. Every figure below was judged by signoff, and this page only",
        "copies the figures and the verdicts.",
        "",
        "You can repeat the run with ``make crossings``, which writes this page again.",
        "",
        "Run",
        "---",
        "",
    ]
    lines += list_table(
        ["Item", "Value"],
        [
            ["Started (UTC)", started],
            ["Version", version],
            ["Configuration", f"``{config_path}``"],
            ["Benches run", ", ".join(benches)],
            ["Benches listed but not defined", ", ".join(not_run) or "none"],
            ["Netlists", ", ".join(f"``{netlist}``" for netlist in netlists)],
        ],
    )
    lines += ["", "Conditions", "----------", ""]
    lines += list_table(["Crossing", "Process", "Supply", "Temperature", "res, cap"], [corner_text(c) for c in corners])
    lines += [
        "",
        "Figures",
        "-------",
        "",
        "A setting in parentheses is the one at which the row is run. Where",
        "signoff did not pass a row at a crossing, the figure that it named as",
        "the worst carries the verdict.",
        "",
    ]
    lines += list_table(["Row", "Limit", "Unit"] + names, figure_rows)
    lines += ["", "Misses", "------", ""]
    if misses or not_run:
        lines += [f"- {miss}" for miss in misses]
        lines += [f"- Bench ``{bench}`` is listed but not defined in the configuration, so it was not run." for bench in not_run]
    else:
        lines.append("Every row was met at every crossing.")
    lines.append("")
    return "\n".join(lines), misses, not_run


def main(argv=None):
    parser = argparse.ArgumentParser(description="crossings runs and their page")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("corners", "benches"):
        commands.add_parser(name).add_argument("config")
    write = commands.add_parser("write")
    write.add_argument("config")
    write.add_argument("run")
    write.add_argument("page")
    arguments = parser.parse_args(argv)

    try:
        config = load_config(arguments.config)

        # print the crossings or the benches for the make target
        if arguments.command == "corners":
            print(" ".join(corner["name"] for corner in config["corners"]))
            return 0
        if arguments.command == "benches":
            defined = [bench for bench in config["wanted"] if bench in config["benches"]]
            for bench in config["wanted"]:
                if bench not in config["benches"]:
                    print(f"bench {bench} is not defined in {arguments.config}; it is not run", file=sys.stderr)
            if not defined:
                raise RunError("no listed bench is defined")
            print(" ".join(defined))
            return 0

        # write the page
        text, misses, not_run = render(arguments.config, config, Path(arguments.run))
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    Path(arguments.page).write_text(text)
    print(f"wrote {arguments.page}")
    for miss in misses:
        print(f"missed: {miss}")
    for bench in not_run:
        print(f"not run: {bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
