"""Bench figures from raw files with known contents"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gougetiming import posts, rawfile
from gougetiming.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def hits_record(tots, firings=(1, 1), end=60e-9):
    """OUT for the pulse bench's two hits, each firing 1 ns after its hit."""
    time = np.arange(0, end, 2e-12)
    out = np.zeros_like(time)
    for (_, hit), tot, count in zip(posts.HITS, tots, firings):
        for repeat in range(count):
            lead = hit + 1e-9 + repeat * (tot + 1e-9)
            out[(time >= lead) & (time < lead + tot)] = 1.8
    return time, out


def test_fires_once_when_tot_rises_with_charge():
    print("6 fC fires for 2 ns, 15 fC for 3 ns")
    time, out = hits_record((2e-9, 3e-9))
    figures = posts.fires_once(time, out, 0.9, time[-1])
    assert figures["fires_ok"] == 1
    assert figures["tot_6fc_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["tot_15fc_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["toa_15fc_ns"] == pytest.approx(1.0, abs=0.01)


def test_fires_once_fails_when_tot_falls_with_charge():
    print("the same two TOTs in the other order")
    time, out = hits_record((3e-9, 2e-9))
    assert posts.fires_once(time, out, 0.9, time[-1])["fires_ok"] == 0


def test_fires_once_fails_on_a_double_firing():
    time, out = hits_record((2e-9, 3e-9), firings=(2, 1))
    figures = posts.fires_once(time, out, 0.9, time[-1])
    assert figures["firings_6fc"] == 2
    assert figures["fires_ok"] == 0


def test_fires_once_fails_on_a_missed_hit():
    time, out = hits_record((2e-9, 3e-9), firings=(1, 0))
    assert posts.fires_once(time, out, 0.9, time[-1])["fires_ok"] == 0


def test_noise_shares_from_the_schematic_copy():
    print("reading a hand-written summary: 0.7 mV of 1 mV from Mn1 of the schematic copy")
    plot = rawfile.read(CASES / "noise_summary_cells.raw")[0]
    shares = posts.noise_shares(plot, "xcells")
    assert shares["noise_share_mn1_pct"] == pytest.approx(49.0, abs=0.01)
    assert shares["noise_share_loads_pct"] == pytest.approx(16.0, abs=0.01)
    assert shares["noise_share_feedback_pct"] == pytest.approx(9.0, abs=0.01)
    assert shares["noise_share_follower_pct"] == pytest.approx(9.0, abs=0.01)
    assert shares["noise_share_bias_pct"] == pytest.approx(5.0, abs=0.01)
    assert shares["noise_share_other_pct"] == pytest.approx(4.0, abs=0.01)
    assert shares["noise_loads_bias_of_mn1_pct"] == pytest.approx(100 * 21 / 49, abs=0.01)


def test_noise_shares_leave_out_the_extracted_copy():
    print("the extracted copy's 0.5 mV device must not reach the schematic copy's shares")
    plot = rawfile.read(CASES / "noise_summary_cells.raw")[0]
    shares = posts.noise_shares(plot, "xcells")
    assert sum(shares[f"noise_share_{g}_pct"] for g in
               ("mn1", "loads", "feedback", "follower", "bias", "other")) == pytest.approx(92.0, abs=0.01)


def summary_without(pattern):
    plot = rawfile.read(CASES / "noise_summary_cells.raw")[0]
    kept = {name: vector for name, vector in plot.vectors.items() if pattern not in name}
    return rawfile.Plot(plot.title, plot.name, plot.flags, kept)


def test_noise_shares_fail_without_mn1():
    print("a summary that lists no Mn1 must fail, not read 0 %")
    with pytest.raises(MeasureError, match="mn1"):
        posts.noise_shares(summary_without(".xmn1."), "xcells")


def test_noise_shares_fail_without_the_follower():
    print("a summary that lists no follower device must fail")
    with pytest.raises(MeasureError, match="follower"):
        posts.noise_shares(summary_without(".xfol."), "xcells")


def test_noise_shares_fail_on_a_renumbered_netlist():
    print("an extracted summary (devices x0, x1, ...) holds no group but the bias")
    with pytest.raises(MeasureError, match="mn1, loads, feedback, follower"):
        posts.noise_shares(rawfile.read(CASES / "noise_summary_cells.raw")[0], "xfe")


def test_noise_shares_fail_on_the_first_cut_summary():
    print("the first-cut summary has no follower device, so its shares cannot be taken")
    with pytest.raises(MeasureError, match="follower"):
        posts.noise_shares(rawfile.read(CASES / "noise_summary.raw")[0], "xfe")


@pytest.mark.parametrize("bench", sorted(posts.BENCHES))
def test_post_fails_without_its_raw_file(bench, tmp_path, monkeypatch):
    print(f"the {bench} post in an empty run folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert posts.main([bench]) != 0


def test_post_fails_on_a_garbled_raw_file(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled.raw", tmp_path / "pulse.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert posts.main(["pulse"]) != 0


def test_post_command_line_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gougetiming.posts", "pulse"],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                                 "PYTHONPATH": str(Path(__file__).parents[1])},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


# sweep of the noise runs: 20 points a decade from 10 MHz to just past 5 GHz
FREQUENCY = 10 ** np.arange(7, 9.71, 0.05)
BAND_WIDTH = 5e9 - 10e6


def spectrum(vectors, frequency=FREQUENCY):
    plot = rawfile.Plot("jitter", "Noise Spectral Density Curves", "real")
    plot.vectors["frequency"] = frequency
    plot.vectors.update({name: np.broadcast_to(value, frequency.shape).astype(float)
                         for name, value in vectors.items()})
    return plot


def noise_runs(stage3_gain, own_density, other_density=50e-9):
    """FOL and stage 3 spectra: the sensor reaches FOL with a gain of 3 V/A."""
    fol = spectrum({"onoise_spectrum": 3 * 1e-9, "inoise_spectrum": 1e-9})
    gain = stage3_gain(FREQUENCY) if callable(stage3_gain) else stage3_gain
    own = "onoise.m.xfe.xdisc.xm1p.msky130_fd_pr__pfet_01v8"
    stage3 = spectrum({
        "onoise_spectrum": 3 * gain * 1e-9, "inoise_spectrum": 1e-9,
        own: own_density, own + ".id": own_density,
        "onoise_r.xfe.xdisc.xr1p.rbody": own_density,
        "onoise_r.xfe.xdisc.xr1p.rbody_thermal": own_density,
        "onoise.m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8": other_density,
    })
    return fol, stage3


def test_band_integral_of_white_and_falling_densities():
    print("10 nV/rtHz white, and 1 uV/rtHz at 10 MHz falling as 1/f")
    white = posts.band_integral(FREQUENCY, np.full(FREQUENCY.shape, 10e-9), posts.NOISE_BAND)
    assert white == pytest.approx(10e-9 * np.sqrt(BAND_WIDTH), rel=1e-3)
    falling = posts.band_integral(FREQUENCY, 1e-6 * 1e7 / FREQUENCY, posts.NOISE_BAND)
    assert falling == pytest.approx(1e-6 * 1e7 * np.sqrt(1 / 1e7 - 1 / 5e9), rel=1e-3)


def test_band_integral_fails_short_of_the_band():
    print("a decade sweep that stops at 4.47 GHz")
    short = 10 ** np.arange(7, 9.66, 0.05)
    with pytest.raises(MeasureError, match="does not cover"):
        posts.band_integral(short, np.full(short.shape, 10e-9), posts.NOISE_BAND)


@pytest.mark.parametrize("gain", [40, 80])
def test_discriminator_noise_is_its_own_share_over_the_gain(gain):
    print(f"two discriminator devices of 40 nV/rtHz each at stage 3, gain {gain}")
    vn, used = posts.discriminator_noise(*noise_runs(gain, 40e-9))
    assert used == pytest.approx(gain)
    assert vn == pytest.approx(np.sqrt(2) * 40e-9 * np.sqrt(BAND_WIDTH) / gain, rel=1e-3)


def test_discriminator_noise_takes_the_gain_at_the_band_edge():
    print("a stage 3 gain of 40 that falls from 500 MHz")
    vn, used = posts.discriminator_noise(*noise_runs(lambda f: 40 / (1 + f / 500e6), 40e-9))
    assert used == pytest.approx(40 / (1 + 10e6 / 500e6), rel=1e-6)
    assert vn == pytest.approx(np.sqrt(2) * 40e-9 * np.sqrt(BAND_WIDTH) / used, rel=1e-3)


def test_discriminator_noise_fails_without_discriminator_devices():
    fol, stage3 = noise_runs(40, 40e-9)
    for name in [n for n in stage3.vectors if ".xdisc." in n]:
        del stage3.vectors[name]
    with pytest.raises(MeasureError, match="no discriminator device"):
        posts.discriminator_noise(fol, stage3)


def test_discriminator_noise_fails_on_different_sweeps():
    fol, stage3 = noise_runs(40, 40e-9)
    fol.vectors["frequency"] = FREQUENCY * 1.01
    with pytest.raises(MeasureError, match="different frequencies"):
        posts.discriminator_noise(fol, stage3)


def test_jitter_adds_the_discriminator_in_quadrature(tmp_path, monkeypatch):
    print("0.6 mV at FOL and 0.8 mV of discriminator on a 20 mV/ns edge: 50 ps")
    integrated = rawfile.Plot("jitter", "Integrated Noise", "real", {"v(onoise_total)": np.array([0.6e-3])})
    own = 0.8e-3 * 40 / np.sqrt(2 * BAND_WIDTH)
    fol, stage3 = noise_runs(40, own)

    time = np.arange(0, 60e-9, 5e-12)
    level = np.full(time.shape, 0.25)
    for _, hit in posts.HITS:
        rising = (time >= hit) & (time < hit + 2e-9)
        level[rising] += 20e6 * (time[rising] - hit)
    transient = rawfile.Plot("jitter", "Transient Analysis", "real",
                             {"time": time, "v(xfe.fol)": level,
                              "i(v.xvdda.vsource)": np.full(time.shape, -1.1e-3),
                              "i(v.xvddd.vsource)": np.full(time.shape, -0.1e-3)})

    monkeypatch.setattr(rawfile, "read", lambda path: [integrated, fol, stage3, transient])
    figures = posts.jitter(tmp_path)
    assert figures["vn_disc_mv"] == pytest.approx(0.8, rel=1e-3)
    assert figures["vn_total_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["le_jitter_15fc_ps"] == pytest.approx(50, rel=2e-3)
    assert figures["le_jitter_6fc_ps"] == pytest.approx(50, rel=2e-3)
    assert figures["idd_ma"] == pytest.approx(1.2, rel=1e-6)


def test_jitter_fails_without_the_stage3_spectrum(tmp_path, monkeypatch):
    integrated = rawfile.Plot("jitter", "Integrated Noise", "real", {"v(onoise_total)": np.array([0.6e-3])})
    fol, _ = noise_runs(40, 1e-9)
    monkeypatch.setattr(rawfile, "read", lambda path: [integrated, fol])
    with pytest.raises(MeasureError, match="two noise spectra"):
        posts.jitter(tmp_path)


def scan_record(up_level, down_level, chatter_up=0.0, chatter_down=0.0):
    """VREF as a triangle through FOL at 0.25 V, and OUT switching at the given levels.

    OUT falls when VREF passes up_level on the way up and rises when it passes
    down_level on the way down. A chatter of t seconds adds a spurious edge pair
    that long after the first flip of that ramp.
    """
    time = np.arange(0, 6.4e-6, 1e-9)
    vref = 0.247 + 6e-3 * np.interp(time, [0, 0.2e-6, 3.2e-6, 6.2e-6, 6.4e-6], [0, 0, 1, 0, 0])
    peak = int(np.argmax(vref))
    out = np.full_like(time, 1.8)
    up = np.flatnonzero(vref[:peak] >= up_level)[0]
    down = peak + np.flatnonzero(vref[peak:] <= down_level)[0]
    out[up:down] = 0.0
    if chatter_up:
        out[up + 2:up + 2 + int(round(chatter_up / 1e-9))] = 1.8
    if chatter_down:
        out[down + 2:down + 2 + int(round(chatter_down / 1e-9))] = 0.0
    return time, out, vref


def test_scan_trips_reads_a_known_hysteresis():
    print("a clean scan switching at 250.3 mV up and 250.1 mV down")
    figures = posts.scan_trips(*scan_record(0.2503, 0.2501), 0.9)
    assert figures["hysteresis_mv"] == pytest.approx(0.2, abs=0.005)
    assert figures["baseline_v"] == pytest.approx(0.2502, abs=5e-6)
    assert (figures["scan_edges_up"], figures["scan_edges_down"]) == (1, 1)


@pytest.mark.parametrize("chatter", [(7e-9, 0.0), (0.0, 10e-9)])
def test_scan_trips_keep_the_first_flip_when_out_chatters(chatter):
    print(f"code 0 scan with a spurious edge pair after the first flip: {chatter}")
    figures = posts.scan_trips(*scan_record(0.25002, 0.25000, *chatter), 0.9)
    assert figures["hysteresis_mv"] == pytest.approx(0.02, abs=0.005)
    assert figures["scan_edges_up"] + figures["scan_edges_down"] == 4


def test_scan_trips_fail_when_out_never_switches():
    print("a scan that never reaches the switching point must fail")
    time, _, vref = scan_record(0.2503, 0.2501)
    with pytest.raises(MeasureError, match="does not fall"):
        posts.scan_trips(time, np.full_like(time, 1.8), vref, 0.9)


def test_scan_trips_fail_when_out_stays_low():
    print("OUT stuck low must fail, not read a switching level")
    time, _, vref = scan_record(0.2503, 0.2501)
    with pytest.raises(MeasureError):
        posts.scan_trips(time, np.zeros_like(time), vref, 0.9)
