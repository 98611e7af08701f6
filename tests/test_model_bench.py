"""Model bench: noise, discriminator delay runs, threshold steps and the agreement figure"""

import csv
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from gougetiming import discriminator_delay, ladder, model_bench, rawfile
from gougetiming.waveform import MeasureError
from model.delay import PulseFamily
from test_ladder import firing_record, write_raw

CASES = Path(__file__).parent / "cases"

# sweep of the noise runs: 20 points a decade from 10 MHz to just past 5 GHz
FREQUENCY = 10 ** np.arange(7, 9.71, 0.05)
BAND_WIDTH = 5e9 - 10e6


def spectrum(vectors):
    plot = rawfile.Plot("model_noise", "Noise Spectral Density Curves", "real")
    plot.vectors["frequency"] = FREQUENCY
    plot.vectors.update({name: np.full(FREQUENCY.shape, value) for name, value in vectors.items()})
    return plot


def noise_runs(stage3_gain, own_density):
    """FOL at 3 nV/rtHz for 1 nA/rtHz from the sensor, and stage 3 with two discriminator devices."""
    fol = spectrum({"onoise_spectrum": 3e-9, "inoise_spectrum": 1e-9})
    stage3 = spectrum({
        "onoise_spectrum": 3 * stage3_gain * 1e-9, "inoise_spectrum": 1e-9,
        "onoise.m.xfe.xdisc.xm1p.msky130_fd_pr__pfet_01v8": own_density,
        "onoise_r.xfe.xdisc.xr1p.rbody": own_density,
        "onoise.m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8": 50e-9,
    })
    return fol, stage3


# noise

def test_noise_at_fol_and_of_the_discriminator(tmp_path, monkeypatch):
    print("3 nV/rtHz at FOL over the band, and two 40 nV/rtHz devices at stage 3 behind a gain of 40")
    fol, stage3 = noise_runs(40, 40e-9)
    monkeypatch.setattr(rawfile, "read", lambda path: [fol, stage3])
    vn_fol, vn_disc = model_bench.noise_mv(tmp_path / model_bench.NOISE_RAW)
    assert vn_fol == pytest.approx(3e-9 * np.sqrt(BAND_WIDTH) * 1e3, rel=1e-3)
    assert vn_disc == pytest.approx(np.sqrt(2) * 40e-9 * np.sqrt(BAND_WIDTH) / 40 * 1e3, rel=1e-3)


def test_noise_without_the_stage3_spectrum_fails(tmp_path, monkeypatch):
    fol, _ = noise_runs(40, 40e-9)
    monkeypatch.setattr(rawfile, "read", lambda path: [fol])
    with pytest.raises(MeasureError, match="two noise spectra"):
        model_bench.noise_mv(tmp_path / model_bench.NOISE_RAW)


def test_missing_noise_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        model_bench.noise_mv(tmp_path / model_bench.NOISE_RAW)


def test_garbled_noise_raw_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.raw", tmp_path / model_bench.NOISE_RAW)
    with pytest.raises(rawfile.RawFileError):
        model_bench.noise_mv(tmp_path / model_bench.NOISE_RAW)


# delay runs

def delay_record(lead_ps, trail_ps, fires=1):
    """INP crosses 0.25 V up at 3 ns and down at 8 ns; OUT follows after the given delays."""
    time = np.arange(0, 15e-9, 1e-12)
    inp = 0.245 + 0.02 * np.clip((time - 2.75e-9) / 1e-9, 0, 1) - 0.02 * np.clip((time - 7.25e-9) / 1e-9, 0, 1)
    out = np.zeros_like(time)
    for repeat in range(fires):
        start = 3e-9 + lead_ps * 1e-12 + repeat * 0.5e-9
        out[(time >= start) & (time < start + 0.2e-9)] = 1.8
    if fires == 1:
        out[(time >= 3e-9 + lead_ps * 1e-12) & (time < 8e-9 + trail_ps * 1e-12)] = 1.8
    return time, inp, out


@pytest.mark.parametrize("lead_ps, trail_ps", [(900.0, 1300.0), (1300.0, 900.0)])
def test_delays_from_threshold_to_half_supply(lead_ps, trail_ps):
    print(f"OUT rises {lead_ps:g} ps after INP and falls {trail_ps:g} ps after it")
    lead, trail = discriminator_delay.delays(*delay_record(lead_ps, trail_ps), 0.25, 0.9)
    assert lead == pytest.approx(lead_ps, abs=1.0)
    assert trail == pytest.approx(trail_ps, abs=1.0)


def test_delay_run_that_fires_twice_fails():
    with pytest.raises(MeasureError, match="once each way"):
        discriminator_delay.delays(*delay_record(900.0, 1300.0, fires=2), 0.25, 0.9)


def test_delay_run_whose_output_falls_before_the_input_fails():
    print("OUT falls 100 ps before INP does")
    with pytest.raises(MeasureError, match="out of order"):
        discriminator_delay.delays(*delay_record(900.0, -100.0), 0.25, 0.9)


def family(step_mv=5.0):
    time = np.linspace(0, 1.5, 151)
    return PulseFamily(time, np.sin(np.pi / 2 * time / 1.5), step_mv)


@pytest.mark.parametrize("fall_slope", [3.0, 150.0])
def test_pulse_rises_as_the_family_and_falls_at_its_slope(fall_slope):
    print(f"a 20 mV member stretched by 1.2 that falls at {fall_slope:g} mV/ns")
    time, value = discriminator_delay.pulse(family(), 20.0, 1.2, fall_slope, 245.0)
    assert np.all(np.diff(time) > 0)
    assert value[0] == pytest.approx(245.0) and value[-1] == pytest.approx(245.0)
    assert value.max() == pytest.approx(265.0)

    # the rising half is the family's pulse, stretched
    rise = time < discriminator_delay.START_NS + 1.8
    shape = 245 + 20 * np.sin(np.pi / 2 * (time[rise] - discriminator_delay.START_NS) / 1.8)
    assert value[rise][1:] == pytest.approx(shape[1:], abs=20 * 1e-3)

    # the falling ramp's slope through the threshold
    fall = np.flatnonzero((value[:-1] >= 250) & (value[1:] < 250))[0]
    slope = (value[fall - 1] - value[fall]) / (time[fall] - time[fall - 1])
    assert slope == pytest.approx(fall_slope, rel=1e-6)


def test_simplify_keeps_the_curve_within_tolerance():
    time = np.linspace(0, 1, 2001)
    value = np.sin(3 * time)
    kept_time, kept = discriminator_delay.simplify(time, value, 1e-4)
    print(f"{kept_time.size} of {time.size} points")
    assert kept_time.size < 200
    assert kept_time[0] == 0 and kept_time[-1] == 1
    assert np.max(np.abs(np.interp(time, kept_time, kept) - value)) <= 1e-4 + 1e-12


def test_grid_covers_every_template_edge():
    edges = {step: {"overdrive_mv": np.array([4.0, 900.0]) - step, "lead_slope": np.array([8.0, 1500.0]),
                    "trail_slope": np.array([-3.0, -180.0])} for step in (-1.0, 0.0, 1.0)}
    families = {step: family() for step in edges}
    overdrive, scale, fall = discriminator_delay.run_grid(families, edges)
    assert overdrive[0] < 3.0 and overdrive[-1] > 901.0
    assert fall[0] < 3.0 and fall[-1] > 180.0
    assert scale.size == discriminator_delay.SCALE_POINTS


def test_measure_reads_each_run_into_its_table(tmp_path):
    planned = []
    for index, (step, row, column) in enumerate([(0.0, 0, 0), (0.0, 0, 1), (1.0, 0, 0), (1.0, 0, 1)]):
        time, inp, out = delay_record(800.0 + 100 * index, 1200.0 + 10 * index)
        write_raw(tmp_path / discriminator_delay.raw_name(index), time, {"v(inp)": inp, "v(out)": out})
        planned.append({"step": step, "row": row, "column": column, "index": index, "threshold_mv": 250.0,
                        "time_ns": np.array([0.0, 14.0])})
    lead, trail = discriminator_delay.measure(tmp_path, planned, (1, 2), 0.9)
    assert lead[0.0][0] == pytest.approx([800.0, 900.0], abs=1.0)
    assert lead[1.0][0] == pytest.approx([1000.0, 1100.0], abs=1.0)
    assert trail[1.0][0] == pytest.approx([1220.0, 1230.0], abs=1.0)


def test_measure_fails_on_a_missing_or_short_run(tmp_path):
    planned = [{"step": 0.0, "row": 0, "column": 0, "index": 0, "threshold_mv": 250.0,
                "time_ns": np.array([0.0, 14.0])}]
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        discriminator_delay.measure(tmp_path, planned, (1, 1), 0.9)
    time, inp, out = delay_record(800.0, 1200.0)
    write_raw(tmp_path / discriminator_delay.raw_name(0), time, {"v(inp)": inp, "v(out)": out})
    planned[0]["time_ns"] = np.array([0.0, 20.0])
    with pytest.raises(MeasureError, match="before its stimulus"):
        discriminator_delay.measure(tmp_path, planned, (1, 1), 0.9)


def test_delay_deck_has_one_transient_a_run():
    root = Path(__file__).parent.parent
    families = {step: family(5.0 + step) for step in (-1.0, 0.0, 1.0)}
    planned = discriminator_delay.runs(families, (np.array([5.0, 50.0]), np.array([0.8, 1.2]),
                                                  np.array([4.0, 40.0])), 245.0)
    text = discriminator_delay.deck_text((root / discriminator_delay.TEMPLATE).read_text(), root,
                                         "header.spice", "cells.spice", 1, 0.245, planned)
    assert len(planned) == 12
    assert text.count("\ntran ") == 12
    assert "alter v.xvth.vlevel dc = 0.2510000" in text
    assert ".param hys=1" in text
    assert not re.findall(r"@[A-Z]+@", text)


# threshold steps of the ladder

LEVELS = {"threshold_v": "0.249572", "vth_below": "0.248572", "vth_above": "0.250572"}


def step_record(lead, end_after_fall=ladder.TAIL):
    """OUT high for 5 ns from lead, with the record running on end_after_fall after it falls."""
    return firing_record(lead, 5e-9, lead + 5e-9 + end_after_fall + 10e-12)


def test_step_runs_move_vth_and_use_a_fine_step():
    below, above = (ladder.hit_commands(run) for run in ladder.planned_runs(LEVELS)[-2:])
    assert "alter v.xvth.vlevel dc = 0.250572" in above
    assert "alter v.xvth.vlevel dc = 0.248572" in below
    assert "tran 5e-12 1.02e-07 0 5e-12" in above
    assert "write ladder_15fc_above.raw" in above


def test_measure_steps_reads_both_toas(tmp_path):
    for side, lead in (("below", 3.705e-9), ("above", 3.805e-9)):
        time, out = step_record(lead)
        write_raw(tmp_path / ladder.step_raw_name(side), time, {"v(out)": out})
    toa = ladder.measure_steps(tmp_path, 0.9)
    assert toa["below"] == pytest.approx(1.7, abs=0.01)
    assert toa["above"] == pytest.approx(1.8, abs=0.01)


def test_measure_steps_fails_on_a_missing_run(tmp_path):
    time, out = step_record(3.705e-9)
    write_raw(tmp_path / ladder.step_raw_name("below"), time, {"v(out)": out})
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        ladder.measure_steps(tmp_path, 0.9)


def test_measure_steps_fails_on_a_short_run(tmp_path):
    print("step runs that stop 10 ns after OUT falls")
    for side in ladder.STEP_SIDES:
        time, out = step_record(3.705e-9, ladder.TAIL - 10e-9)
        write_raw(tmp_path / ladder.step_raw_name(side), time, {"v(out)": out})
    with pytest.raises(MeasureError, match="before"):
        ladder.measure_steps(tmp_path, 0.9)


def test_delay_runs_share_out_by_length():
    runs = discriminator_delay.runs({step: family(5.0 + step) for step in (-1.0, 0.0, 1.0)},
                                    (np.array([5.0, 50.0]), np.array([0.8, 1.2]), np.array([4.0, 40.0])), 245.0)
    lengths = [run["time_ns"][-1] for run in runs]
    groups = ladder.share(lengths)
    totals = [sum(lengths[index] for index in group) for group in groups]
    print(f"{len(runs)} runs of {min(lengths):.1f} to {max(lengths):.1f} ns in groups of {totals} ns")
    assert len(groups) == ladder.PROCESSES
    assert max(totals) - min(totals) <= max(lengths)
    assert discriminator_delay.group_names(2) == ("discriminator_delay_group2.sp",
                                                  "discriminator_delay_group2.log")


# agreement and the terms table

def model_result(dtoa):
    row = {name: 1.0 for name in model_bench.TERM_COLUMNS}
    row.update({"charge_fc": 15.0, "dtoa_dvth_ps_per_mv": dtoa})
    terms = {name: np.array([1.0, 1.0]) for name in (*model_bench.timing.TERMS, "total_ps")}
    return {"rows": [row], "terms": terms, "b": np.array([-0.2, -0.3]), "time_walk_residual_ps": 4.0}


@pytest.mark.parametrize("dtoa, expected", [(55.0, 10.0), (45.0, 10.0), (100.0, 100.0)])
def test_agreement_against_the_threshold_steps(dtoa, expected):
    print(f"model {dtoa:g} ps/mV against 50 ps/mV from TOAs 100 ps apart over 2 mV")
    figures = model_bench.model_figures(model_result(dtoa), {"below": 1.7, "above": 1.8}, 0.3, 0.4)
    assert figures["dtoa_dvth_transistor_ps_per_mv"] == pytest.approx(50.0)
    assert figures["le_jitter_transistor_15fc_ps"] == pytest.approx(0.5 * 50.0)
    assert figures["le_jitter_model_15fc_ps"] == pytest.approx(0.5 * dtoa)
    assert figures["agreement_pct"] == pytest.approx(expected)


def test_terms_table_is_sorted_by_charge(tmp_path):
    rows = [dict(model_result(50.0)["rows"][0], charge_fc=charge) for charge in (17.3, 15.0, 6.0)]
    model_bench.write_terms(tmp_path / model_bench.TERMS_TABLE, rows)
    with open(tmp_path / model_bench.TERMS_TABLE) as table:
        read = list(csv.DictReader(table))
    assert [float(row["charge_fc"]) for row in read] == [6.0, 15.0, 17.3]
    assert {"charge_fc", "toa_ns", "tot_ns", "b", "sigma_le_ps", "total_ps"} <= set(read[0])
