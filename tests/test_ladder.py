"""Charge ladder: edges, interpolation, cubic fit and residual"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from gougetiming import ladder, landau, rawfile
from gougetiming.ladder import LadderError

CASES = Path(__file__).parent / "cases"
CUBIC = (3.0, -0.4, 0.03, -0.0007)


def cubic(tot):
    return np.polynomial.Polynomial(CUBIC)(tot)


def exactly_cubic_ladder():
    """TOT linear in log charge from 3 ns at 6 fC; TOA an exact cubic of TOT, 2.05 to 1.37 ns."""
    charges = np.array(ladder.LADDER_FC)
    tot = 3.0 + 1.25 * np.log(charges / 6)
    return charges, cubic(tot), tot


def write_raw(path, time, vectors):
    """A hand-written ascii raw file of one transient."""
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    lines = ["Title: hand-written transient", "Date: Tue Dec 22 00:00:00  2026",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def firing_record(lead, tot, end, count=1, start_high=False):
    time = np.arange(0, end + 1e-13, 10e-12)
    out = np.where(start_high & (time < 1e-9), 1.8, 0.0)
    for repeat in range(count):
        begin = lead + repeat * (tot + 2e-9)
        out[(time >= begin) & (time < begin + tot)] = 1.8
    return time, out


def test_ladder_spans_6fc_to_60pc_with_a_node_at_50fc():
    charges = np.array(ladder.LADDER_FC)
    print(f"{charges.size} charges: {charges}")
    assert 18 <= charges.size <= 24
    assert charges[0] == 6.0 and charges[-1] == 60000.0
    assert 50.0 in charges and 15.0 not in charges
    ratios = charges[1:] / charges[:-1]
    assert ratios.min() > 1.5 and ratios.max() < 1.8


def test_hit_source_peak_is_2q_over_1p5ns():
    print("60 pC over a 500 ps rise and 1 ns fall peaks at 80 mA")
    commands = ladder.hit_commands(60000.0)
    assert "8.000000e-02" in commands
    assert "tran 1e-11 1.4e-07" in commands
    assert "write ladder_60000fc.raw" in commands


def test_cubic_of_known_coefficients_is_recovered():
    tot = np.linspace(3, 25, 200)
    fit = ladder.fit_cubic(tot, cubic(tot))
    print(f"fitted {fit.convert().coef}")
    assert fit.convert().coef == pytest.approx(CUBIC, abs=1e-9)


def test_residual_of_a_known_deviation():
    print("a deviation of 5 ps rms that no cubic can follow")
    tot = np.linspace(3, 25, 400)
    basis = np.vander(tot, 4)
    deviation = np.sin(tot * 3.0)
    deviation -= basis @ np.linalg.lstsq(basis, deviation, rcond=None)[0]
    deviation *= 0.005 / np.sqrt(np.mean(deviation ** 2))
    toa = cubic(tot) + deviation
    assert ladder.residual_rms(tot, toa, ladder.fit_cubic(tot, toa)) * 1e3 == pytest.approx(5.0, rel=1e-6)


def test_exactly_cubic_ladder_leaves_under_0p1ps():
    charges, toa, tot = exactly_cubic_ladder()
    residual = ladder.transistor_residual_ps(charges, toa, tot, landau.sample())
    print(f"residual {residual:.4f} ps")
    assert residual < 0.1


def test_late_edge_at_large_charge_raises_the_residual():
    print("TOA 300 ps late from 200 fC up, as a late leading edge would be")
    charges, toa, tot = exactly_cubic_ladder()
    toa = toa + np.where(charges >= 200, 0.3, 0.0)
    assert ladder.transistor_residual_ps(charges, toa, tot, landau.sample()) > 10


def test_charge_outside_the_ladder_fails():
    charges, toa, _ = exactly_cubic_ladder()
    for outside in (5.0, 70000.0):
        print(f"a sample charge of {outside:g} fC")
        with pytest.raises(LadderError, match="outside the ladder"):
            ladder.interpolate(charges, toa, [20.0, outside])


def test_ladder_short_of_the_sample_fails():
    print("a ladder that stops at 37.4 pC against a sample that reaches 51 pC")
    charges, toa, tot = exactly_cubic_ladder()
    with pytest.raises(LadderError, match="outside the ladder"):
        ladder.transistor_residual_ps(charges[:-1], toa[:-1], tot[:-1], landau.sample())


@pytest.mark.parametrize("late_fc", [1370.0, 60000.0])
def test_late_toa_takes_the_latest_from_50fc_up(late_fc):
    charges = np.array(ladder.LADDER_FC)
    toa = np.full(charges.size, 1.0)
    toa[charges == 6.0] = 3.0
    toa[charges == late_fc] = 1.25
    toa[charges == (60000.0 if late_fc == 1370.0 else 1370.0)] = 1.1
    print(f"TOA 250 ps late at {late_fc:g} fC, 100 ps late at the other; 6 fC does not count")
    assert ladder.late_toa_ps(charges, toa) == pytest.approx(250.0)


def test_single_firing_gives_edges():
    time, out = firing_record(12e-9, 4e-9, 70e-9)
    count, edges = ladder.single_firing(time, out, 0.9, ladder.HIT_TIME)
    assert count == 1
    assert edges[0] == pytest.approx(12e-9, abs=1e-11)
    assert edges[1] - edges[0] == pytest.approx(4e-9, abs=1e-11)


@pytest.mark.parametrize("case", ["double", "early", "high_at_start", "no_recovery"])
def test_single_firing_fails(case):
    print(f"a record with a {case} firing")
    record = {"double": firing_record(12e-9, 4e-9, 70e-9, count=2),
              "early": firing_record(8e-9, 4e-9, 70e-9),
              "high_at_start": firing_record(12e-9, 4e-9, 70e-9, start_high=True),
              "no_recovery": firing_record(12e-9, 50e-9, 70e-9)}[case]
    count, edges = ladder.single_firing(*record, 0.9, ladder.HIT_TIME)
    assert edges is None
    assert count == (2 if case in ("double", "high_at_start") else 1)


def ladder_folder(folder, charges, tots):
    for charge, tot in zip(charges, tots):
        time, out = firing_record(ladder.HIT_TIME + 1.5e-9, tot, ladder.record_end(charge))
        write_raw(folder / ladder.raw_name(charge), time, {"v(out)": out})


def test_measure_ladder_reads_toa_and_tot(tmp_path):
    charges = (6.0, 50.0)
    ladder_folder(tmp_path, charges, (3e-9, 6e-9))
    hits = ladder.measure_ladder(tmp_path, charges, 0.9)
    assert [hit["firings"] for hit in hits] == [1, 1]
    assert [hit["toa_ns"] for hit in hits] == pytest.approx([1.5, 1.5], abs=0.01)
    assert [hit["tot_ns"] for hit in hits] == pytest.approx([3.0, 6.0], abs=0.01)


def test_measure_ladder_fails_on_a_short_record(tmp_path):
    print("a 50 fC record that ends at the 6 fC record's end")
    time, out = firing_record(11.5e-9, 3e-9, ladder.record_end(6.0))
    write_raw(tmp_path / ladder.raw_name(50.0), time, {"v(out)": out})
    with pytest.raises(ladder.MeasureError, match="before"):
        ladder.measure_ladder(tmp_path, (50.0,), 0.9)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        ladder.measure_ladder(tmp_path, (6.0,), 0.9)


def test_garbled_raw_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.raw", tmp_path / ladder.raw_name(6.0))
    with pytest.raises(rawfile.RawFileError):
        ladder.measure_ladder(tmp_path, (6.0,), 0.9)


def test_misfire_clears_fires_ok_and_withholds_the_residual():
    charges, toa, tot = exactly_cubic_ladder()
    hits = [{"charge_fc": q, "firings": 1, "toa_ns": a, "tot_ns": t}
            for q, a, t in zip(charges, toa, tot)]
    hits[-1] = {"charge_fc": charges[-1], "firings": 2, "toa_ns": None, "tot_ns": None}
    log = "baseline_v = 0.26\nhysteresis_mv = 0.3\nthreshold_v = 0.265\n"
    figures, problems = ladder.figures_of(hits, log, 1.1, landau.sample())
    print(problems)
    assert figures["ladder_fires_ok"] == 0
    assert figures["firings_60000fc"] == 2
    assert "transistor_residual_ps" not in figures
    assert problems


def test_clean_ladder_gives_every_figure():
    charges, toa, tot = exactly_cubic_ladder()
    hits = [{"charge_fc": q, "firings": 1, "toa_ns": a, "tot_ns": t}
            for q, a, t in zip(charges, toa, tot)]
    log = "baseline_v = 0.26\nhysteresis_mv = 0.3\nthreshold_v = 0.265\n"
    figures, problems = ladder.figures_of(hits, log, 1.1, landau.sample())
    assert not problems
    assert figures["ladder_fires_ok"] == 1
    assert figures["sample_size"] == 20000
    assert figures["transistor_residual_ps"] < 0.1
    assert figures["toa_50fc_ns"] == pytest.approx(cubic(3.0 + 1.25 * np.log(50 / 6)))


def test_missing_scan_figure_fails():
    with pytest.raises(LadderError, match="baseline_v"):
        ladder.printed("hysteresis_mv = 0.3\n", "baseline_v")


@pytest.mark.parametrize("line", ["Error: measure  t_up  when(WHEN) : out of interval",
                                  " meas tran t_up when v(out)=0.9 fall=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-08"])
def test_ngspice_trouble_is_recognised(line):
    assert ladder.NGSPICE_TROUBLE.search(f"No. of Data Rows : 12\n{line}\n")


def test_recovered_gmin_stepping_is_no_trouble():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\nbaseline_v = 0.188\n")
    assert not ladder.NGSPICE_TROUBLE.search(log)


def test_deck_includes_only_the_levels_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias VDDA VSS\n.ends bias\n.SUBCKT core VDDA VSS\n.ends core\n")
    root = Path(__file__).parent.parent
    text = ladder.deck_text((root / ladder.TEMPLATE).read_text(), root, tmp_path / "header.spice",
                            netlist, (6.0, 50.0), {"rf": 2, "ib": 3, "hys": 1})
    assert f".include {root / 'circuits/frontend.spice'}" in text
    assert "circuits/core.spice" not in text
    assert ".param rf=2 ib=3 hys=1" in text
    assert text.count("tran 1e-11") == 2
    assert "let vth_above = threshold_v + 1m" in text
    assert text.count("tran 5e-12 4e-08") == 2
    assert text.index("write ladder_50fc.raw") < text.index("write ladder_15fc_below.raw")
