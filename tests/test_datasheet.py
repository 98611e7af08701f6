"""Datasheet generator on hand-written runs"""

import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

CORNERS = ("tt", "ss_cold")
PAGE = """# Test datasheet

<!-- run: written by doc/datasheet.py -->
<!-- end of run -->
<!-- specification rows: written by doc/datasheet.py -->
<!-- end of specification rows -->
<!-- design rows: written by doc/datasheet.py -->
<!-- end of design rows -->
<!-- open rows: written by doc/datasheet.py -->
<!-- end of open rows -->
<!-- definitions: written by doc/datasheet.py -->
<!-- end of definitions -->
<!-- recovery: written by doc/datasheet.py -->
<!-- end of recovery -->
<!-- plots: written by doc/datasheet.py -->
<!-- end of plots -->
<!-- core: written by doc/datasheet.py -->
<!-- end of core -->
"""
README = """# Test

## Results

<!-- results: written by doc/datasheet.py -->
old table
<!-- end of results -->

## Ports
"""


@pytest.fixture
def config():
    return datasheet.read_config(Path("datasheet_frontend.toml"), CASES)


def make_run(folder, values="datasheet_values.csv"):
    """A signoff sim folder at tt and ss_cold from the hand-written cases."""
    spec_folder = folder / "spec"
    spec_folder.mkdir(parents=True)
    shutil.copy(CASES / values, spec_folder / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", spec_folder / "table.md")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "core.spice").write_text("* extracted core\n")
    (folder / "netlists" / "discriminator.schematic.spice").write_text("* discriminator\n")
    for corner in CORNERS:
        for bench, case, name in (("pulse", "datasheet_pulse.raw", "pulse.raw"),
                                  ("model", "datasheet_ladder.csv", "ladder.csv"),
                                  ("burst", f"datasheet_burst_{corner}.log", "post.log")):
            (spec_folder / bench / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, spec_folder / bench / corner / name)
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# configuration

def test_config_marks_the_file_of_each_row(config):
    print("reading the configuration and its include")
    origins = {row.name: row.origin for row in config["rows"]}
    assert origins["charge_gain"] == "datasheet_limits.toml"
    assert origins["switch_overdrive"] == "datasheet_frontend.toml"
    assert config["corners"] == ["tt", "ss_cold"]
    assert "burst" in config["benches"]


def test_missing_config_fails():
    with pytest.raises(DatasheetError, match="nothing.toml is missing"):
        datasheet.read_config(Path("nothing.toml"), CASES)


def test_pending_rows_and_parts():
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    rows = [datasheet.Row("time_walk_residual", "model.x", "a"), datasheet.Row("charge_gain", "pulse.y", "a")]
    assert set(pending) == {"frontend:spec:time_walk_residual", "model", "dac"}
    assert list(datasheet.open_rows(rows, pending)) == ["time_walk_residual"]
    assert list(datasheet.open_rows(rows, {"frontend:spec:*": "all of them"})) == ["time_walk_residual", "charge_gain"]
    assert datasheet.open_rows(rows, {"core:spec:charge_gain": "another configuration"}) == {}


# values.csv and table.md

def test_values_are_read():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values[0] == ("charge_gain", "ss_cold", 1.55, "mV/fC", "schematic")
    assert values[-1][1] == "tt, sigma of 20 samples"


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_values_garbled.csv:3: 'about 0.5' is not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_short_line_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_values_short.csv:2: cannot parse"):
        datasheet.read_values(CASES / "datasheet_values_short.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_place_must_name_a_corner():
    assert datasheet.corner_of("ss_cold ib=3", CORNERS, "x") == "ss_cold"
    assert datasheet.corner_of("tt, sigma of 20 samples", CORNERS, "x") == "tt"
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.corner_of("ff_cold", CORNERS, "x")


def test_table_row_unknown_to_the_config_fails(tmp_path, config):
    folder = make_run(tmp_path / "run")
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text() + "| Some other row | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n")
    with pytest.raises(DatasheetError, match="no row of the configuration reads 'Some other row'"):
        datasheet.read_run(folder, config, "signoff test")


def test_garbled_table_fails(tmp_path, config):
    folder = make_run(tmp_path / "run")
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text() + "| Output noise at the follower | at most 1 |\n")
    with pytest.raises(DatasheetError, match="table.md:10: cannot parse"):
        datasheet.read_run(folder, config, "signoff test")


# worst figures and statuses

@pytest.fixture
def merged(tmp_path, config):
    run = datasheet.read_run(make_run(tmp_path / "run"), config, "signoff test")
    found = datasheet.merge_runs([run], config)
    found["pending"] = datasheet.open_rows(config["rows"], datasheet.read_pending(CASES / "datasheet_pending"))
    return found


def rows_by_name(config):
    return {row.name: row for row in config["rows"]}


def test_worst_at_each_corner_in_both_orders(config, merged):
    print("picking the worst figure of each corner")
    rows = rows_by_name(config)
    corners = config["corners"]
    # the worst comes last at one corner and first at the other
    assert datasheet.corner_cells(rows["charge_gain"], merged, corners) == ["1.65", "1.55"]
    assert datasheet.corner_cells(rows["output_noise"], merged, corners) == ["0.52", "0.47"]
    assert datasheet.corner_cells(rows["switch_overdrive"], merged, corners) == ["0.56", "0.29"]


def test_worst_over_corners_in_both_orders(config, merged):
    rows = rows_by_name(config)
    assert datasheet.overall_worst(rows["charge_gain"], merged)[1:] == ("ss_cold", 1.55)
    assert datasheet.overall_worst(rows["output_noise"], merged)[1:] == ("tt", 0.52)
    assert datasheet.overall_worst(rows["switch_overdrive"], merged)[1:] == ("ss_cold ib=0", 0.29)


def test_two_sided_row_takes_the_nearer_bound():
    row = datasheet.Row("rf_code0", "pulse.rf", "a", min=-10, max=10)
    assert datasheet.worst(row, [-9.0, 2.0, 8.0]) == -9.0
    assert datasheet.worst(row, [8.0, 2.0, -7.0]) == 8.0


def test_statuses(config, merged):
    rows = rows_by_name(config)
    assert datasheet.status_of(rows["charge_gain"], merged) == "met"
    assert datasheet.status_of(rows["le_jitter_15fc"], merged) == "missed"
    assert datasheet.status_of(rows["time_walk_residual"], merged) == "open"
    assert datasheet.status_of(rows["le_jitter_6fc"], merged) == "met (stretch)"
    cells = datasheet.corner_cells(rows["le_jitter_15fc"], merged, config["corners"])
    assert cells == ["27.8", "52.5 (missed)"]


def test_sample_row_has_its_figure_at_tt_alone(config, merged):
    row = rows_by_name(config)["baseline_spread"]
    assert row.settings == "sigma of 20 samples"
    assert datasheet.corner_cells(row, merged, config["corners"]) == ["0.0041", ""]


def test_sources(config):
    rows = rows_by_name(config)
    core = "extracted core"
    assert datasheet.source(rows["time_walk_residual"], core) == "model"
    assert datasheet.source(rows["switch_overdrive"], core) == "schematic"
    assert datasheet.source(rows["le_jitter_15fc"], core) == "extracted core, schematic discriminator"


def test_open_items_say_every_row_not_met(config, merged):
    text = "\n".join(datasheet.open_items(config["rows"], merged))
    assert "`le_jitter_15fc` (at most 50 ps) is missed, and its worst figure is 52.5 ps at ss_cold." in text
    assert "`time_walk_residual` (at most 10 ps) is open" in text and "The open item reads: the Python model" in text
    assert "`charge_gain`" not in text


def test_runs_that_repeat_a_figure_fail(tmp_path, config):
    first = datasheet.read_run(make_run(tmp_path / "one"), config, "signoff test")
    second = datasheet.read_run(make_run(tmp_path / "two"), config, "signoff test")
    with pytest.raises(DatasheetError, match="row charge_gain at ss_cold is in both"):
        datasheet.merge_runs([first, second], config)


# burst recovery

def test_recovery_by_corner(tmp_path, config):
    run = datasheet.read_run(make_run(tmp_path / "run"), config, "signoff test")
    shifts = datasheet.recovery([run], ["tt", "ss_cold"])
    assert shifts == {"tt": {"5 pC": 42.4, "60 pC": 77.1}, "ss_cold": {"5 pC": 186.2, "60 pC": 232.4}}
    table = "\n".join(datasheet.recovery_table(shifts))
    assert "| tt | 42 | 77 |" in table and "| ss_cold | 186 | 232 |" in table


def test_recovery_figure_missing_or_twice_fails():
    with pytest.raises(DatasheetError, match="holds 0 lines for toa_shift_60pc_ps"):
        datasheet.printed(CASES / "datasheet_burst_short.log", "toa_shift_60pc_ps")
    with pytest.raises(DatasheetError, match="holds 2 lines for toa_shift_60pc_ps"):
        datasheet.printed(CASES / "datasheet_burst_twice.log", "toa_shift_60pc_ps")


def test_recovery_of_a_corner_without_burst_run_fails(tmp_path, config):
    folder = make_run(tmp_path / "run")
    shutil.rmtree(folder / "spec" / "burst" / "ss_cold")
    run = datasheet.read_run(folder, config, "signoff test")
    with pytest.raises(DatasheetError, match=r"spec/burst/ss_cold is missing"):
        datasheet.recovery([run], ["tt", "ss_cold"])


# ladder and model files

def test_ladder_is_read():
    table = datasheet.read_ladder(CASES / "datasheet_ladder.csv")
    assert table["charge_fc"][0] == 6 and table["charge_fc"][-1] == 60000
    assert table["toa_ns"][0] == pytest.approx(2.4)


def test_ladder_misfire_reads_as_no_edges():
    table = datasheet.read_ladder(CASES / "datasheet_ladder_misfire.csv")
    assert np.isnan(table["toa_ns"][2]) and np.isnan(table["tot_ns"][2])
    assert table["firings"][2] == 2


def test_garbled_ladder_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_ladder_garbled.csv:5: toa_ns '1.9x' is not a number"):
        datasheet.read_ladder(CASES / "datasheet_ladder_garbled.csv")


def test_blank_outside_the_edges_fails(tmp_path):
    lines = (CASES / "datasheet_model_terms.csv").read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0] + ","
    path = tmp_path / "model_terms.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=r"model_terms.csv:3: total_ps '' is not a number"):
        datasheet.read_columns(path, datasheet.MODEL_COLUMNS)


def test_missing_column_fails():
    with pytest.raises(DatasheetError, match="the header lacks inl_lsb, dnl_lsb"):
        datasheet.read_columns(CASES / "datasheet_dac_codes.csv", datasheet.TRANSFER_COLUMNS)


def test_walk_residual_of_a_late_hit_is_positive():
    table = datasheet.read_ladder(CASES / "datasheet_ladder.csv")
    sample = np.geomspace(6, 50000, 400)
    _, residual, rms = datasheet.walk_fit(table, sample)
    assert np.abs(residual).max() < 0.01 and rms < 0.01

    # a hit 20 ps late stands out above the cubic, not below it
    table["toa_ns"][6] += 0.020
    _, residual, rms = datasheet.walk_fit(table, sample)
    assert residual.argmax() == 6
    assert 5 < residual[6] < 20
    assert 0 < rms < 20


def test_residual_ranges_find_a_late_hit():
    table = datasheet.read_ladder(CASES / "datasheet_ladder.csv")
    sample = np.geomspace(6, 50000, 400)
    fit, _, _ = datasheet.walk_fit(table, sample)
    assert datasheet.residual_ranges(table, fit) == []
    assert datasheet.range_text([]) == "stays within 50 ps"

    # a hit 80 ps late gives one range around its charge, and 80 ps early the same
    for shift in (0.080, -0.080):
        late = {name: values.copy() for name, values in table.items()}
        late["toa_ns"][6] += shift
        ranges = datasheet.residual_ranges(late, fit)
        assert len(ranges) == 1
        low, high, largest = ranges[0]
        assert table["charge_fc"][5] < low <= table["charge_fc"][6] <= high < table["charge_fc"][7]
        assert 75 < largest < 85


def test_residual_ranges_in_two_places():
    table = datasheet.read_ladder(CASES / "datasheet_ladder.csv")
    fit, _, _ = datasheet.walk_fit(table, np.geomspace(6, 50000, 400))
    table["toa_ns"][3] += 0.120
    table["toa_ns"][12] -= 0.060
    ranges = datasheet.residual_ranges(table, fit)
    assert [round(largest, -1) for _, _, largest in ranges] == [120, 60]
    assert "exceeds 50 ps from" in datasheet.range_text(ranges) and " and " in datasheet.range_text(ranges)


# plots

def test_ladder_plot_is_a_small_png(tmp_path):
    print("drawing the ladder plot")
    tables = {"tt": datasheet.read_ladder(CASES / "datasheet_ladder.csv"),
              "ss_cold": datasheet.read_ladder(CASES / "datasheet_ladder_misfire.csv")}
    path = tmp_path / "plots" / "ladder.png"
    notes = datasheet.plot_ladder(tables, [{"folder": tmp_path}], path)
    assert png_size(path) == (600, 400)
    assert notes == ["ss_cold has 1 hits that did not fire once"]
    assert b"doc/datasheet.py" in path.read_bytes()


# pages

def test_markers_are_replaced_once():
    text = datasheet.replace_between("a\n<!-- run: written by doc/datasheet.py -->\nold\n<!-- end of run -->\nb\n",
                                     "run", "new", "page")
    assert text == "a\n<!-- run: written by doc/datasheet.py -->\nnew\n<!-- end of run -->\nb\n"
    with pytest.raises(DatasheetError, match="no single pair of markers"):
        datasheet.replace_between("a\n<!-- end of run -->\n", "run", "new", "page")


def test_pages_from_a_sim_run(tmp_path, config):
    print("writing the pages from a hand-written run")
    run = datasheet.read_run(make_run(tmp_path / "run"), config, "signoff test")
    page, readme, plots = tmp_path / "datasheet.md", tmp_path / "README.md", tmp_path / "plots"
    page.write_text(PAGE)
    readme.write_text(README)
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    datasheet.write_pages([run], config, pending, tmp_path / "no_core", page, readme, plots)

    text = page.read_text()
    assert "| `le_jitter_15fc` (estimate) | at most 50 ps | default | 27.8 | 52.5 (missed) |" in text
    assert "| `switch_overdrive` | at least 0.25 V | ib 0 and 3 | 0.56 | 0.29 | schematic | met |" in text
    assert "| tt | 42 | 77 |" in text
    assert "The core's own sign-off run" in text and "is absent" in text
    assert "Not drawn: " in text and "`model` is on the open list" in text
    assert "the configuration has no `dac` bench yet" in text
    assert sorted(path.name for path in plots.iterdir()) == ["fol_pulses.png", "ladder.png", "walk.png"]
    assert all(png_size(path) == (600, 400) for path in plots.iterdir())

    text = readme.read_text()
    assert "old table" not in text and text.endswith("## Ports\n")
    assert "| `charge_gain` | at least 1.5 mV/fC | 1.65 | 1.55 (ss_cold) |" in text
    assert "`switch_overdrive`" not in text


def test_pages_need_the_model_terms_once_the_model_is_closed(tmp_path, config):
    run = datasheet.read_run(make_run(tmp_path / "run"), config, "signoff test")
    page, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    page.write_text(PAGE)
    readme.write_text(README)
    with pytest.raises(DatasheetError, match=r"spec/model/tt/model_terms.csv is missing"):
        datasheet.write_pages([run], config, {}, tmp_path / "no_core", page, readme, tmp_path / "plots")
    assert "old table" in readme.read_text()


def test_main_names_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing")]) == 1
    assert "nothing/spec/values.csv is missing" in capsys.readouterr().err


def test_core_section_from_its_report(tmp_path):
    folder = tmp_path / "core"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_core_report.json", folder / "report.json")
    shutil.copy(CASES / "datasheet_core_values.csv", folder / "spec" / "values.csv")
    text = "\n".join(datasheet.core_section(folder))
    assert "ends in SIGNOFF PASS" in text
    assert "| drc | pass | 2 of 2 |" in text and "| lvs | pass | 1 of 1 |" in text
    assert "The area is 17,509 um2 (`core.area_um2`)." in text
    assert "| `core_output_noise` | ss_hot | 0.5 | mV |" in text

    # a report without its figures fails, naming the file
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="core/spec/values.csv is missing"):
        datasheet.core_section(folder)
    (folder / "report.json").write_text("{\"version\": ")
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.core_section(folder)


def test_model_and_dac_plots_from_their_files(tmp_path):
    print("drawing the jitter terms and the DAC")
    for corner in CORNERS:
        (tmp_path / "spec" / "model" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "dac" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_model_terms.csv", tmp_path / "spec" / "model" / corner / "model_terms.csv")
        shutil.copy(CASES / "datasheet_dac_transfer.csv", tmp_path / "spec" / "dac" / corner / "dac_transfer.csv")
        shutil.copy(CASES / "datasheet_dac_codes.csv", tmp_path / "spec" / "dac" / corner / "dac_codes.csv")
    runs = [{"folder": tmp_path}]
    datasheet.plot_terms(runs, list(CORNERS), tmp_path / "terms.png")
    datasheet.plot_dac(runs, list(CORNERS), tmp_path / "dac.png")
    assert png_size(tmp_path / "terms.png") == (600, 400) and png_size(tmp_path / "dac.png") == (600, 400)

    # a corner without its DAC files fails, naming them
    (tmp_path / "spec" / "dac" / "ss_cold" / "dac_codes.csv").unlink()
    with pytest.raises(DatasheetError, match="ss_cold/dac_codes.csv is missing"):
        datasheet.plot_dac(runs, list(CORNERS), tmp_path / "dac.png")


def test_runs_at_two_corners_merge(config):
    print("merging a tt run and an ss_cold run")
    rows = [datasheet.Row("power", "power.power_mw", "a", max=3.5, corners=["tt"]),
            datasheet.Row("charge_gain", "pulse.gain", "a", min=1.5)]
    small = {"rows": rows, "corners": ["tt", "ss_cold"]}

    def run(corner, power, gain, status):
        return {"folder": Path(corner), "corners": [corner], "pending": {}, "texts": {},
                "figures": {"power": [(corner, corner, power)], "charge_gain": [(corner, corner, gain)]},
                "verdicts": {"power": {"Status": "met"}, "charge_gain": {"Status": status}}}

    # the missed corner wins in either order, and power keeps its tt figure alone
    for order in ((run("tt", 2.2, 1.6, "met"), run("ss_cold", 3.9, 1.4, "missed")),
                  (run("ss_cold", 3.9, 1.4, "missed"), run("tt", 2.2, 1.6, "met"))):
        merged = datasheet.merge_runs(list(order), small)
        assert datasheet.status_of(rows[1], merged) == "missed"
        assert datasheet.status_of(rows[0], merged) == "met"
        assert datasheet.corner_cells(rows[0], merged, small["corners"]) == ["2.2", ""]
        assert datasheet.corner_cells(rows[1], merged, small["corners"]) == ["1.6", "1.4 (missed)"]


def test_optional_columns_are_read_where_present():
    table = datasheet.read_columns(CASES / "datasheet_ladder.csv", ["charge_fc"], optional=["firings", "twr_ps"])
    assert sorted(table) == ["charge_fc", "firings"]
    assert table["firings"].tolist() == [1.0] * 13


def test_a_row_missing_at_one_corner_says_where(config, merged):
    merged["verdicts"]["charge_gain"] = {"Status": "not measured"}
    merged["figures"]["charge_gain"] = [("tt", "tt", 1.65)]
    text = "\n".join(datasheet.open_items(config["rows"], merged))
    assert ("`charge_gain` (at least 1.5 mV/fC) has no figure at ss_cold, "
            "and its worst figure elsewhere is 1.65 mV/fC at tt.") in text
