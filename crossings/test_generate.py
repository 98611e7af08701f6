"""Crossings page from hand-written runs"""

import generate

CONFIG = """
[vars]
benches = "pulse dc"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 60
res = "low"
cap = "low"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = -30

[[spec]]
name = "gain"
figure = "pulse.gain_mv_per_fc"
min = 1.5
unit = "mV/fC"
about = "Charge gain"

[[spec]]
name = "margin_ib3"
figure = "pulse.tail_margin_mv"
min = 50
unit = "mV"
at = {ib = 3}
about = "Tail margin"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table_line(about, limit, value, unit, where, status):
    return f"| {about} | {limit} | {value:g} | {unit} | {where} | {value:g} | {value:g} | {status} |\n"


def write_crossing(run, corner, gain, margin, exit_code=0):
    """One crossing's folder as signoff sim leaves it, gain passing at 1.5."""
    spec = run / corner / "spec"
    spec.mkdir(parents=True)
    (run / corner / "netlists").mkdir()
    (run / corner / "netlists" / "tia.schematic.spice").write_text("* tia\n")
    gain_status = "met on the schematic" if gain >= 1.5 else "missed on the schematic"
    margin_status = "met on the schematic" if margin >= 50 else "missed on the schematic"
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"gain,{corner},{gain},mV/fC,schematic\n"
        f"margin_ib3,{corner} ib=3,{margin},mV,schematic\n"
    )
    (spec / "table.md").write_text(
        HEADER
        + table_line("Charge gain", "at least 1.5", gain, "mV/fC", corner, gain_status)
        + table_line("Tail margin", "at least 50", margin, "mV", f"{corner} ib=3", margin_status)
    )
    (run / f"{corner}.status").write_text(f"{exit_code}\n")


def make_run(tmp_path, hot=(1.84, 320.0), cold=(1.72, 40.0)):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    run.mkdir()
    (run / "started").write_text("2026-12-22 17:00:00\n")
    (run / "version").write_text("signoff 1.6c\n")
    (run / "benches").write_text("pulse\n")
    write_crossing(run, "hot", *hot, exit_code=0 if min(hot[0] - 1.5, hot[1] - 50) >= 0 else 1)
    write_crossing(run, "cold", *cold, exit_code=0 if min(cold[0] - 1.5, cold[1] - 50) >= 0 else 1)
    return config, run, tmp_path / "crossings.rst"


def write_page(config, run, page):
    return generate.main(["write", str(config), str(run), str(page)])


def test_page_holds_every_figure_and_the_miss_at_its_crossing(tmp_path):
    print("tail margin missed at cold only")
    config, run, page = make_run(tmp_path)
    assert write_page(config, run, page) == 0
    text = page.read_text()
    assert "``margin_ib3 (ib=3)``" in text
    assert "- 320" in text and "- 40 (missed)" in text
    assert "- 1.84" in text and "- 1.72" in text
    assert "``margin_ib3`` at cold ib=3: 40 mV against at least 50, missed on the schematic." in text
    assert "at hot ib=3" not in text
    assert "Bench ``dc`` is listed but not defined" in text
    assert "signoff 1.6c" in text and "``tia.schematic.spice``" in text


def test_miss_follows_the_crossing_in_the_other_order(tmp_path):
    print("tail margin missed at hot only")
    config, run, page = make_run(tmp_path, hot=(1.84, 40.0), cold=(1.72, 320.0))
    assert write_page(config, run, page) == 0
    text = page.read_text()
    assert "``margin_ib3`` at hot ib=3: 40 mV" in text
    assert "at cold ib=3" not in text


def test_crossings_and_benches_for_the_make_target(tmp_path, capsys):
    print("corners of the file, benches that are defined")
    config, _, _ = make_run(tmp_path)
    capsys.readouterr()
    assert generate.main(["corners", str(config)]) == 0
    assert capsys.readouterr().out.split() == ["hot", "cold"]
    assert generate.main(["benches", str(config)]) == 0
    captured = capsys.readouterr()
    assert captured.out.split() == ["pulse"]
    assert "dc is not defined" in captured.err


def test_missing_values_fail(tmp_path):
    print("values.csv of one crossing removed")
    config, run, page = make_run(tmp_path)
    (run / "cold" / "spec" / "values.csv").unlink()
    assert write_page(config, run, page) == 1
    assert not page.exists()


def test_missing_crossing_fails(tmp_path):
    print("a crossing that was never run")
    config, run, page = make_run(tmp_path)
    (run / "cold.status").unlink()
    assert write_page(config, run, page) == 1


def test_garbled_value_fails(tmp_path):
    print("a figure that is not a number")
    config, run, page = make_run(tmp_path)
    values = run / "hot" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("1.84", "1.8x4"))
    assert write_page(config, run, page) == 1


def test_garbled_table_fails(tmp_path):
    print("a table line cut short")
    config, run, page = make_run(tmp_path)
    table = run / "hot" / "spec" / "table.md"
    table.write_text(table.read_text() + "| Charge gain | at least 1.5 |\n")
    assert write_page(config, run, page) == 1


def test_unknown_row_text_fails(tmp_path):
    print("a table row that the configuration does not hold")
    config, run, page = make_run(tmp_path)
    table = run / "hot" / "spec" / "table.md"
    table.write_text(table.read_text().replace("Tail margin", "Tail headroom"))
    assert write_page(config, run, page) == 1


def test_failed_run_with_every_row_met_fails(tmp_path):
    print("signoff sim exited 2 while the table reads met")
    config, run, page = make_run(tmp_path)
    (run / "hot.status").write_text("2\n")
    assert write_page(config, run, page) == 1


def test_repeated_figure_fails(tmp_path):
    print("one row printed twice at one crossing")
    config, run, page = make_run(tmp_path)
    values = run / "cold" / "spec" / "values.csv"
    values.write_text(values.read_text() + "gain,cold,1.9,mV/fC,schematic\n")
    assert write_page(config, run, page) == 1
