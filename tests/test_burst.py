"""Burst bench figures from hand-made records"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from gougetiming import burst
from gougetiming.rawfile import Plot
from gougetiming.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
LEVEL = 0.9
EDGE = 40e-12


def record(hits, firings, vref_steps=(), end=None):
    """Sensor current, OUT and VREF of hand-made hits.

    hits are (start, peak current); firings are (lead, trail) of OUT;
    vref_steps are (time, step in V) added to a 0.27 V rest.
    """
    end = end or firings[-1][1] + 30e-9
    time = np.arange(0, end + STEP / 2, STEP)
    current = np.zeros_like(time)
    for start, peak in hits:
        current += np.interp(time, [start, start + 0.5e-9, start + 1.5e-9], [0, peak, 0],
                             left=0, right=0)
    out = np.zeros_like(time)
    for lead, trail in firings:
        rise = np.clip((time - lead) / EDGE + 0.5, 0, 1)
        fall = np.clip((trail - time) / EDGE + 0.5, 0, 1)
        out += 1.8 * rise * fall
    vref = np.full_like(time, 0.27)
    for moment, step in vref_steps:
        vref[time >= moment] += step
    supply = np.full_like(time, -1.1e-3)
    return Plot("hand-made", "Transient Analysis", "real", {
        "time": time, "v(out)": out, "v(xfe.vref)": vref,
        "i(@i.xsensor.isignal[current])": current,
        "i(v.xvdda.vsource)": supply, "i(v.xvddd.vsource)": np.zeros_like(time)})


def lone(toa):
    return record([(10e-9, 8e-6)], [(10e-9 + toa, 13e-9 + toa)])


def pair(follow_toa, fall=20e-9, vref_step=0.0, large_firings=1, delay=25e-9):
    large = [(11.2e-9, fall)] if large_firings == 1 else [(11.2e-9, 14e-9), (16e-9, fall)]
    follow = fall + delay
    return record([(10e-9, 1.333e-3), (follow, 8e-6)],
                  large + [(follow + follow_toa, follow + follow_toa + 3e-9)],
                  vref_steps=[(12e-9, vref_step)])


def pairs_with(follow_toa, vref_step):
    return {label: burst.burst_pair(pair(follow_toa, vref_step=vref_step), LEVEL)
            for label, _ in burst.LARGE}


@pytest.mark.parametrize("lone_toa, follow_toa, shift_ps", [(2.00e-9, 2.03e-9, 30.0),
                                                            (2.03e-9, 2.00e-9, -30.0)])
def test_toa_shift_in_both_orders(lone_toa, follow_toa, shift_ps):
    print(f"lone TOA {lone_toa * 1e9} ns, following TOA {follow_toa * 1e9} ns")
    figures, problems = burst.burst_figures(burst.lone_hit(lone(lone_toa), LEVEL),
                                            pairs_with(follow_toa, 0.1e-3))
    assert not problems
    assert figures["burst_fires_ok"] == 1
    assert figures["toa_6fc_ns"] == pytest.approx(lone_toa * 1e9, abs=0.002)
    for label, _ in burst.LARGE:
        assert figures[f"toa_shift_{label}_ps"] == pytest.approx(shift_ps, abs=1.0)
    assert figures["toa_1pc_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["tot_1pc_ns"] == pytest.approx(8.8, abs=0.01)


@pytest.mark.parametrize("step_mv", [0.1, -0.15])
def test_vref_shift_keeps_its_sign_and_the_kick_its_size(step_mv):
    print(f"VREF steps {step_mv} mV during the 1 pC hit")
    figures, _ = burst.burst_figures(burst.lone_hit(lone(2e-9), LEVEL), pairs_with(2e-9, step_mv * 1e-3))
    assert figures["vref_shift_mv"] == pytest.approx(step_mv, abs=1e-6)
    assert figures["vref_kick_mv"] == pytest.approx(abs(step_mv), abs=1e-6)


def test_idle_supply_current():
    assert burst.lone_hit(lone(2e-9), LEVEL)["idd_ma"] == pytest.approx(1.1)


def test_double_firing_of_a_large_hit_fails():
    print("the 5 pC hit fires twice")
    pairs = pairs_with(2e-9, 0.0)
    pairs["5pc"] = burst.burst_pair(pair(2e-9, large_firings=2), LEVEL)
    figures, problems = burst.burst_figures(burst.lone_hit(lone(2e-9), LEVEL), pairs)
    assert figures["firings_5pc"] == 2
    assert figures["burst_fires_ok"] == 0
    assert "toa_shift_5pc_ps" not in figures
    assert problems


def test_missed_following_hit_fails():
    print("the 6 fC hit after 60 pC does not fire")
    plot = pair(2e-9)
    follow = burst.hit_starts(plot["time"], plot["i(@i.xsensor.isignal[current])"])[1]
    plot.vectors["v(out)"][plot["time"] >= follow] = 0.0
    pairs = pairs_with(2e-9, 0.0)
    pairs["60pc"] = burst.burst_pair(plot, LEVEL)
    figures, problems = burst.burst_figures(burst.lone_hit(lone(2e-9), LEVEL), pairs)
    assert figures["firings_6fc_after_60pc"] == 0
    assert figures["burst_fires_ok"] == 0
    assert "toa_shift_60pc_ps" not in figures


def test_following_hit_away_from_25ns_fails():
    print("the 6 fC hit placed 30 ns after OUT falls")
    with pytest.raises(MeasureError, match="after OUT falls"):
        burst.burst_pair(pair(2e-9, delay=30e-9), LEVEL)


def test_post_fails_without_its_raw_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert burst.main() != 0


def test_post_fails_on_a_garbled_raw_file(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled.raw", tmp_path / burst.LONE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert burst.main() != 0
