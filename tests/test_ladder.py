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


LEVELS = {"threshold_v": "0.249572", "vth_below": "0.248572", "vth_above": "0.250572"}


def test_hit_source_peak_is_2q_over_1p5ns():
    print("60 pC over a 500 ps rise and 1 ns fall peaks at 80 mA")
    run = ladder.planned_runs(LEVELS)[-3]
    commands = ladder.hit_commands(run)
    assert run["charge_fc"] == 60000.0
    assert "8.000000e-02" in commands
    assert "tran 1e-11 1.02e-07 0 1e-11" in commands
    assert "write ladder_60000fc.raw" in commands
    assert "alter v.xvth.vlevel dc = 0.249572" in commands


def test_hit_stops_at_each_edge_then_runs_on_for_the_tail():
    commands = ladder.hit_commands(ladder.planned_runs(LEVELS)[0]).splitlines()
    stops = [line for line in commands if line.startswith("stop ")]
    print("\n".join(stops))
    assert stops == ["stop when v(out) > $mid", "stop when v(out) < $mid", "stop when time > $tail_end"]
    assert "let tail_end = time[length(time) - 1] + 1.5e-08" in commands
    # every stop is deleted before the next is set, and after the last
    places = [commands.index(stop) for stop in stops] + [len(commands)]
    for start, end in zip(places, places[1:]):
        assert "delete all" in commands[start:end]
    assert commands.count("resume") == 2


def test_planned_runs_take_the_scanned_levels_as_printed():
    runs = ladder.planned_runs(LEVELS)
    assert len(runs) == len(ladder.LADDER_FC) + 2
    assert [run["vth"] for run in runs[-2:]] == ["0.248572", "0.250572"]
    assert {run["max_step"] for run in runs[:-2]} == {1e-11}
    assert {run["max_step"] for run in runs[-2:]} == {5e-12}
    assert [run["raw"] for run in runs[-2:]] == ["ladder_15fc_below.raw", "ladder_15fc_above.raw"]


def test_larger_charges_and_finer_steps_cost_more():
    costs = [ladder.hit_cost(charge) for charge in ladder.LADDER_FC]
    print(f"expected points from {costs[0]:.0f} to {costs[-1]:.0f}")
    assert np.all(np.diff(costs) > 0)
    assert costs[-1] / costs[0] == pytest.approx((2 + 5 + 3.5 * 4 + 15) / (2 + 5 + 15), rel=1e-9)
    assert ladder.hit_cost(15.0, 5e-12) == pytest.approx(2 * ladder.hit_cost(15.0))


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


@pytest.mark.parametrize("case", ["double", "early", "high_at_start", "no_recovery", "high_only"])
def test_single_firing_fails(case):
    print(f"a record with a {case} firing")
    record = {"double": firing_record(12e-9, 4e-9, 70e-9, count=2),
              "early": firing_record(1.5e-9, 4e-9, 70e-9),
              "high_at_start": firing_record(12e-9, 4e-9, 70e-9, start_high=True),
              "no_recovery": firing_record(12e-9, 50e-9, 70e-9),
              "high_only": firing_record(80e-9, 4e-9, 70e-9, start_high=True)}[case]
    count, edges = ladder.single_firing(*record, 0.9, ladder.HIT_TIME)
    assert edges is None
    assert count == (2 if case in ("double", "high_at_start") else 1)


def ladder_folder(folder, charges, tots):
    for charge, tot in zip(charges, tots):
        lead = ladder.HIT_TIME + 1.505e-9
        time, out = firing_record(lead, tot, lead + tot + ladder.TAIL + 10e-12)
        write_raw(folder / ladder.raw_name(charge), time, {"v(out)": out})


def test_measure_ladder_reads_toa_and_tot(tmp_path):
    charges = (6.0, 50.0)
    ladder_folder(tmp_path, charges, (3e-9, 6e-9))
    hits = ladder.measure_ladder(tmp_path, charges, 0.9)
    assert [hit["firings"] for hit in hits] == [1, 1]
    assert [hit["toa_ns"] for hit in hits] == pytest.approx([1.5, 1.5], abs=0.01)
    assert [hit["tot_ns"] for hit in hits] == pytest.approx([3.0, 6.0], abs=0.01)


@pytest.mark.parametrize("short_ns", [0.1, 5.0])
def test_measure_ladder_fails_on_a_short_record(tmp_path, short_ns):
    print(f"a 50 fC record that stops {short_ns:g} ns short of the tail after OUT falls")
    time, out = firing_record(3.5e-9, 3e-9, 6.5e-9 + ladder.TAIL - short_ns * 1e-9)
    write_raw(tmp_path / ladder.raw_name(50.0), time, {"v(out)": out})
    with pytest.raises(ladder.MeasureError, match="before"):
        ladder.measure_ladder(tmp_path, (50.0,), 0.9)


def test_hit_that_never_fires_runs_to_the_bound_and_fails(tmp_path):
    time = np.arange(0, ladder.BOUND + 1e-13, 10e-12)
    write_raw(tmp_path / ladder.raw_name(6.0), time, {"v(out)": np.zeros_like(time)})
    hits = ladder.measure_ladder(tmp_path, (6.0,), 0.9)
    assert hits == [{"charge_fc": 6.0, "firings": 0, "toa_ns": None, "tot_ns": None}]
    print("the same record cut at 90 ns")
    write_raw(tmp_path / ladder.raw_name(6.0), time[:9001], {"v(out)": np.zeros(9001)})
    with pytest.raises(ladder.MeasureError, match="before"):
        ladder.measure_ladder(tmp_path, (6.0,), 0.9)


def test_record_runs_to_the_tail_after_the_first_fall_only():
    print("OUT falls at 6.5 ns and fires again at 12 ns, inside the tail")
    time, out = firing_record(3.5e-9, 3e-9, 40e-9, count=2)
    out[(time >= 12e-9) & (time < 14e-9)] = 1.8
    assert ladder.record_needed(time, out, 0.9) == pytest.approx(6.5e-9 + ladder.TAIL, abs=1e-11)
    count, edges = ladder.single_firing(time, out, 0.9, ladder.HIT_TIME)
    assert count == 3 and edges is None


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
    figures, problems = ladder.figures_of(hits, SCAN_LOG, 1.1, landau.sample())
    print(problems)
    assert figures["ladder_fires_ok"] == 0
    assert figures["firings_60000fc"] == 2
    assert "transistor_residual_ps" not in figures
    assert problems


def test_clean_ladder_gives_every_figure():
    charges, toa, tot = exactly_cubic_ladder()
    hits = [{"charge_fc": q, "firings": 1, "toa_ns": a, "tot_ns": t}
            for q, a, t in zip(charges, toa, tot)]
    figures, problems = ladder.figures_of(hits, SCAN_LOG, 1.1, landau.sample())
    assert not problems
    assert figures["ladder_fires_ok"] == 1
    assert figures["sample_size"] == 20000
    assert figures["transistor_residual_ps"] < 0.1
    assert figures["tot_rises_ok"] == 1
    assert figures["tot_step_min_ns"] == pytest.approx(1.25 * np.diff(np.log(charges)).min())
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
    runs = ladder.planned_runs(LEVELS, (6.0, 50.0))
    text = ladder.deck_text((root / ladder.TEMPLATE).read_text(), root, tmp_path / "header.spice",
                            netlist, {"rf": 2, "ib": 3, "hys": 1}, runs)
    assert f".include {root / 'circuits/frontend.spice'}" in text
    assert "circuits/core.spice" not in text
    assert ".param rf=2 ib=3 hys=1" in text
    assert text.count("tran 1e-11 1.02e-07 0 1e-11") == 2
    assert text.count("tran 5e-12 1.02e-07 0 5e-12") == 2
    assert text.index("write ladder_50fc.raw") < text.index("write ladder_15fc_below.raw")

    scan = ladder.deck_text((root / ladder.SCAN_TEMPLATE).read_text(), root, tmp_path / "header.spice",
                            netlist, {"rf": 2, "ib": 3, "hys": 1})
    assert "let vth_above = threshold_v + 1m" in scan
    assert 'echo "vth_below = $&vth_below"' in scan
    assert "tran 1e-11" not in scan


def test_groups_hold_every_run_once(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    root = Path(__file__).parent.parent
    runs = ladder.planned_runs(LEVELS)
    groups = ladder.share([run["cost"] for run in runs])
    decks = ladder.write_groups(tmp_path, root, runs, groups)
    print(decks)
    assert len(decks) == ladder.PROCESSES
    written = [line for deck, _ in decks for line in (tmp_path / deck).read_text().splitlines()
               if line.startswith("write ")]
    assert sorted(line.split()[1] for line in written) == sorted(run["raw"] for run in runs)


# groups

@pytest.mark.parametrize("costs", [[5, 4, 3, 3, 3], [3, 3, 3, 4, 5]])
def test_share_balances_by_cost(costs):
    print(f"costs {costs} in two groups")
    groups = ladder.share(costs, 2)
    assert sorted(index for group in groups for index in group) == list(range(5))
    totals = sorted(sum(costs[index] for index in group) for group in groups)
    assert totals == [8, 10]
    assert ladder.share(costs, 2) == groups


def test_share_puts_the_two_largest_apart():
    costs = [1.0, 9.0, 1.0, 8.0, 1.0, 1.0]
    groups = ladder.share(costs, 2)
    assert not any({1, 3} <= set(group) for group in groups)


def test_share_never_makes_an_empty_group():
    assert ladder.share([2.0, 1.0], 3) == [[0], [1]]
    with pytest.raises(ValueError):
        ladder.share([1.0], 0)


# TOT against charge

def test_rising_tot_gives_its_smallest_step():
    ok, step = ladder.tot_steps([3.0, 4.2, 5.0, 5.5, 7.5])
    print(f"rises {ok}, smallest step {step:g} ns")
    assert ok == 1
    assert step == pytest.approx(0.5)


@pytest.mark.parametrize("tot", [[7.0, 7.601, 7.524, 8.4], [7.601, 7.524, 8.4, 9.0], [7.0, 7.5, 7.601, 7.524]])
def test_tot_that_falls_anywhere_fails_with_a_negative_step(tot):
    print(f"TOT {tot}")
    ok, step = ladder.tot_steps(tot)
    assert ok == 0
    assert step == pytest.approx(-0.077)


def test_flat_tot_does_not_rise():
    assert ladder.tot_steps([3.0, 4.0, 4.0, 5.0]) == (0, 0.0)


@pytest.mark.parametrize("tot", [[3.0], [3.0, float("nan"), 5.0], []])
def test_tot_steps_need_two_numbers(tot):
    with pytest.raises(LadderError):
        ladder.tot_steps(tot)


def test_tot_figures_follow_the_ladder():
    charges, toa, tot = exactly_cubic_ladder()
    tot = tot.copy()
    tot[9] = tot[8] - 0.077
    hits = [{"charge_fc": q, "firings": 1, "toa_ns": a, "tot_ns": t} for q, a, t in zip(charges, toa, tot)]
    figures, problems = ladder.figures_of(hits, SCAN_LOG, 1.1, landau.sample())
    print(f"{figures['tot_rises_ok']}, {figures['tot_step_min_ns']:g} ns")
    assert not problems
    assert figures["tot_rises_ok"] == 0
    assert figures["tot_step_min_ns"] == pytest.approx(-0.077)


# threshold scan

SCAN_LOG = ("baseline_v = 0.26\nhysteresis_mv = 0.3\nthreshold_v = 0.265\n"
            "vth_below = 0.264\nvth_above = 0.266\n")


def test_scan_levels_keep_the_printed_text():
    log = SCAN_LOG.replace("0.265\n", "0.26500012\n")
    assert ladder.scan_levels(log) == {"threshold_v": "0.26500012", "vth_below": "0.264",
                                       "vth_above": "0.266"}


@pytest.mark.parametrize("log", [SCAN_LOG.replace("vth_above = 0.266\n", ""),
                                 SCAN_LOG.replace("0.264", "0.2.64"),
                                 SCAN_LOG + "threshold_v = 0.27\n"])
def test_scan_levels_fail_on_a_missing_or_garbled_line(log):
    with pytest.raises(LadderError):
        ladder.scan_levels(log)


# stops in ngspice

TOY_RUNS = {"fires": "0.25", "never_fires": "1.0", "high_from_start": "0.1"}


@pytest.fixture(scope="module")
def toy_hits(tmp_path_factory):
    """Three hits of 1 pC on a toy front end: one fires, one never does, one starts high."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("toy")
    runs = [{"title": name, "charge_fc": 1000.0, "raw": f"toy_{name}.raw", "vth": vth, "max_step": 10e-12}
            for name, vth in TOY_RUNS.items()]
    template = (CASES / "ladder_toy.sp").read_text()
    decks = []
    for run in runs:
        deck = f"toy_{run['title']}.sp"
        (folder / deck).write_text(template.replace("@HITS@", ladder.hit_commands(run)))
        decks.append((deck, deck.replace(".sp", ".log")))
    print("running three toy hits side by side")
    results = ladder.run_parallel(folder, decks, ladder.STOPPED_TROUBLE)
    return folder, results


def test_toy_hit_stops_a_tail_after_out_falls(toy_hits):
    folder, results = toy_hits
    assert all(cpu > 0 for _, cpu in results)
    time, out = ladder.read_hit(folder, "toy_fires.raw", 0.9)
    count, (lead, trail) = ladder.single_firing(time, out, 0.9, ladder.HIT_TIME)
    print(f"OUT high from {lead * 1e9:.3f} to {trail * 1e9:.3f} ns, record ends at {time[-1] * 1e9:.3f} ns")
    assert count == 1
    assert ladder.HIT_TIME < lead < ladder.HIT_TIME + 1e-9
    assert 7e-9 < trail < 10e-9
    assert time[-1] == pytest.approx(trail + ladder.TAIL, abs=30e-12)


@pytest.mark.parametrize("name, firings", [("never_fires", 0), ("high_from_start", 1)])
def test_toy_hit_that_does_not_fall_runs_to_the_bound(toy_hits, name, firings):
    folder, _ = toy_hits
    time, out = ladder.read_hit(folder, f"toy_{name}.raw", 0.9)
    count, edges = ladder.single_firing(time, out, 0.9, ladder.HIT_TIME)
    print(f"{name}: {count} firings, record ends at {time[-1] * 1e9:.3f} ns")
    assert time[-1] == pytest.approx(ladder.BOUND, abs=1e-12)
    assert (count, edges) == (firings, None)


def test_ngspice_failure_in_a_group_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nV1 a 0 1\n.control\nsave v(nowhere)\ntran 1n 10n\n"
                                        "write broken.raw v(nowhere)\n.endc\n.end\n")
    (tmp_path / "fine.sp").write_text("* fine\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(LadderError, match="broken.sp"):
        ladder.run_parallel(tmp_path, [("fine.sp", "fine.log"), ("broken.sp", "broken.log")])
    assert (tmp_path / "fine.log").is_file()
