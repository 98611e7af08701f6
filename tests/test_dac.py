"""Threshold DAC bench: sweep, scan, settling and the string's geometry"""

from pathlib import Path

import numpy as np
import pytest

from gougetiming import dac
from gougetiming.dac import DacError
from gougetiming.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LSB = 0.3e-3
BOTTOM = 0.1


def scan_log(baseline=0.25, codes=None):
    """Log lines of a scan over a DAC with a 0.3 mV step from 0.1 V that switches at baseline."""
    if codes is None:
        codes = [511, 255, 383, 447, 479, 495, 503, 499, 501, 500, 499, 500]
    lines = []
    for code in codes:
        vref = BOTTOM + LSB * code
        out = 1.8 if vref < baseline else 0.0
        lines.append(f"scan code {code} vref = {vref:.9g} out = {out:g}")
    return "\n".join(lines) + "\n"


def rise_log(codes):
    return "".join(f"rise code {code} vref = {BOTTOM + LSB * code:.9g} out = 0\n" for code in codes)


def test_scan_of_a_known_string_and_its_threshold_code():
    print("0.3 mV steps from 0.1 V, switching point 0.24995 V")
    log = scan_log(0.24995)
    scan = dac.readings(log, "scan code")
    low, high, baseline = dac.scan_result(scan, 0.9)
    assert (low, high) == (499, 500)
    assert baseline == pytest.approx(0.24985, abs=1e-9)
    # the first code at or above 0.25485 V is 517 (0.2551 V)
    rise = dac.readings(rise_log(range(514, 520)), "rise code")
    assert dac.threshold_code(scan, rise, baseline + 5e-3) == 517


def test_threshold_code_needs_the_code_below_it():
    scan = dac.readings(scan_log(0.24995), "scan code")
    rise = dac.readings(rise_log([517, 518]), "rise code")
    with pytest.raises(DacError, match="below it was not read"):
        dac.threshold_code(scan, rise, 0.25485)
    rise = dac.readings(rise_log([518, 519]), "rise code")
    with pytest.raises(DacError, match="below it was not read"):
        dac.threshold_code(scan, rise, 0.25485)


def test_scan_that_does_not_reach_the_baseline_fails():
    print("switching point above the top code: OUT never falls")
    scan = dac.readings(scan_log(0.5, [511, 767, 895, 959, 991, 1007, 1015, 1019, 1021, 1022, 1022, 1023]),
                        "scan code")
    with pytest.raises(DacError, match="straddle"):
        dac.scan_result(scan, 0.9)


def test_scan_that_ends_apart_fails():
    scan = dac.readings(scan_log(0.24995, [255, 511]), "scan code")
    with pytest.raises(DacError, match="neighbours"):
        dac.scan_result(scan, 0.9)


def test_a_code_read_twice_with_two_values_fails():
    log = "code 3 vref = 0.1009 vdac = 1.8\ncode 3 vref = 0.1012 vdac = 1.8\n"
    with pytest.raises(DacError, match="code 3 read"):
        dac.readings(log, "code")


def test_a_garbled_reading_fails():
    with pytest.raises(DacError, match="not a number"):
        dac.readings("code 3 vref = 0.1x09 vdac = 1.8\n", "code")


def test_missing_printed_figure_fails():
    with pytest.raises(DacError, match="0 lines"):
        dac.printed("tap_kohm = 50\n", "threshold_code")


def known_codes(codes=(0, 1, 2, 511, 512, 1021, 1022, 1023)):
    return {code: BOTTOM + LSB * code for code in codes}


def test_transistor_figures_of_a_known_string():
    figures = dac.transistor_figures(known_codes())
    assert figures["dac_bottom_v"] == pytest.approx(0.1)
    assert figures["dac_top_v"] == pytest.approx(0.1 + 1023 * LSB)
    assert figures["dac_lsb_mv"] == pytest.approx(0.3)
    assert figures["dac_code_step_max_mv"] == pytest.approx(0.3)
    assert figures["dac_monotonic"] == 1


@pytest.mark.parametrize("wide, dip", [(1, 512), (512, 1)])
def test_largest_step_and_a_dip_are_found_in_either_order(wide, dip):
    print(f"a 0.9 mV step into code {wide} and a dip into code {dip}")
    codes = known_codes()
    for code in codes:
        if code >= wide:
            codes[code] += 0.6e-3
    codes[dip] = codes[dip - 1] - 0.1e-3
    figures = dac.transistor_figures(codes)
    assert figures["dac_code_step_max_mv"] == pytest.approx(0.9)
    assert figures["dac_code_step_min_mv"] == pytest.approx(-0.1)
    assert figures["dac_monotonic"] == 0


def test_transistor_figures_need_both_ends():
    codes = known_codes()
    del codes[1023]
    with pytest.raises(DacError, match="code 1023"):
        dac.transistor_figures(codes)


def test_settle_time_of_an_exponential():
    print("0.3 V step with a 2 us time constant, settled to 0.3 mV after 13.8 us")
    time = np.linspace(0, 31e-6, 31001)
    vref = np.where(time < 1e-6, 0.1, 0.4 - 0.3 * np.exp(-(time - 1e-6) / 2e-6))
    settle = dac.settle_time(time, vref, 0.4, 0.3e-3, 1e-6)
    assert settle == pytest.approx(2e-6 * np.log(1000), abs=2e-9)


def test_unsettled_or_dead_output_reads_the_whole_window():
    time = np.linspace(0, 31e-6, 3101)
    slow = 0.4 - 0.3 * np.exp(-time / 20e-6)
    assert dac.settle_time(time, slow, 0.4, 0.3e-3, 1e-6) == pytest.approx(30e-6)
    assert dac.settle_time(time, np.zeros_like(time), 0.4, 0.3e-3, 1e-6) == pytest.approx(30e-6)


def test_step_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        dac.settle_time(time, time, 0.4, 1e-3, 2e-6)


@pytest.mark.parametrize("bump", [0.1e-3, -0.4e-3])
def test_glitch_beyond_the_step_either_way(bump):
    print(f"a {bump * 1e3:g} mV bump on a 0.3 mV step lies 0.1 mV outside it")
    time = np.linspace(0, 3e-6, 3001)
    clean = np.where(time < 0.55e-6, 0.2, 0.2003)
    vref = clean + bump * np.exp(-((time - 0.6e-6) / 20e-9) ** 2)
    assert dac.glitch(time, vref, 0.5e-6, 0.3e-3) == pytest.approx(0.1e-3, rel=1e-3)
    assert dac.glitch(time, clean, 0.5e-6, 0.3e-3) == pytest.approx(0, abs=1e-12)


def test_glitch_of_a_step_that_went_the_wrong_way():
    print("a carry that steps down 0.3 mV instead of up lies 0.3 mV outside")
    time = np.linspace(0, 3e-6, 3001)
    vref = np.where(time < 0.55e-6, 0.2, 0.1997)
    assert dac.glitch(time, vref, 0.5e-6, 0.3e-3) == pytest.approx(0.3e-3, rel=1e-6)


def test_geometry_of_the_string_in_the_circuit():
    geometry = dac.string_geometry((ROOT / "circuits" / "dac.spice").read_text())
    assert geometry["unit"] == (12.0, 1.0)
    assert len(geometry["bottom"]) == 1
    assert len(geometry["top"]) == 14


def test_geometry_with_unequal_units_fails():
    with pytest.raises(DacError, match="two equal units"):
        dac.string_geometry((CASES / "dac_level1_unequal.spice").read_text())


def test_units_log_gives_resistances():
    text = (CASES / "dac_units.log").read_text()
    assert np.allclose(dac.unit_values(text, "unit", 1e-3), [62.0, 63.0, 61.0])
    assert dac.unit_values(text, "top", 10e-6).sum() == pytest.approx(14 * 19.1e3)


def test_garbled_units_log_fails():
    with pytest.raises(DacError, match="not a number"):
        dac.unit_values((CASES / "dac_units_garbled.log").read_text(), "unit", 1e-3)
    with pytest.raises(DacError, match="no unit"):
        dac.unit_values("", "unit", 1e-3)


def test_model_matches_a_string_it_was_given():
    print("a transistor sweep that equals the nominal string reads no error")
    text = (CASES / "dac_units.log").read_text()
    unit = 62.0
    vref = 1.8 * (19.1e3 + unit * np.arange(1024)) / (15 * 19.1e3 + 1024 * unit)
    nominal_only = "\n".join(line for line in text.splitlines() if not line.startswith("unit ")) \
        + "\nunit 0 = 6.2e-02\nunit 1 = 6.2e-02\nunit 2 = 6.2e-02\n"
    figures, transfer = dac.model_figures(nominal_only, text, 1.8, dict(enumerate(vref)), 60.0, 500)
    assert figures["dac_model_error_lsb"] < 1e-6
    assert figures["dac_unit_sigma_pct"] == pytest.approx(100 / 62, rel=1e-6)
    assert len(transfer[0]) == 1024


def test_model_off_by_half_a_step_is_seen():
    text = (CASES / "dac_units.log").read_text()
    nominal_only = "\n".join(line for line in text.splitlines() if not line.startswith("unit ")) \
        + "\nunit 0 = 6.2e-02\nunit 1 = 6.2e-02\nunit 2 = 6.2e-02\n"
    vref = 1.8 * (19.1e3 + 62.0 * np.arange(1024)) / (15 * 19.1e3 + 1024 * 62.0)
    lsb = vref[1] - vref[0]
    vref[700] += 0.5 * lsb
    figures, _ = dac.model_figures(nominal_only, text, 1.8, dict(enumerate(vref)), 60.0, 500)
    assert figures["dac_model_error_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert figures["dac_model_error_code"] == 700


def test_a_template_field_left_over_fails():
    with pytest.raises(DacError, match="@CODE@"):
        dac.fill("x @CODE@ y", {})


class Record:
    """A transient plot held as a dictionary."""

    def __init__(self, **vectors):
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


def test_window_keeps_the_samples_around_both_ends():
    record = Record(time=np.array([0.0, 1.0, 2.5, 3.5, 5.0]), v=np.array([0.0, 1.0, 2.5, 3.5, 5.0]))
    time, vectors = dac.window(record, ("v",), 2.0, 4.0)
    assert np.allclose(time, [-1.0, 0.5, 1.5, 3.0])
    assert np.allclose(vectors["v"], [1.0, 2.5, 3.5, 5.0])


def test_window_past_the_record_fails():
    record = Record(time=np.array([0.0, 1.0, 2.0]), v=np.zeros(3))
    with pytest.raises(MeasureError):
        dac.window(record, ("v",), 1.0, 3.0)
