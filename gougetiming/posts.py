"""Figures that the front-end benches print after ngspice has run"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rawfile, waveform
from .waveform import MeasureError

# hits of the pulse and jitter benches: (charge in fC, time in s)
HITS = ((6, 10e-9), (15, 35e-9))

SUPPLY_CURRENTS = ("i(v.xvdda.vsource)", "i(v.xvddd.vsource)")
FOL = "v(xfe.fol)"

# band of the jitter estimate and the discriminator's devices in the noise summary
NOISE_BAND = (10e6, 5e9)
DISCRIMINATOR = re.compile(r"\.xfe\.xdisc\.")

# noise sources by block, matched in this order against ngspice's device
# names; what is left in the core besides the TIA and follower is the
# bias-line filters
NOISE_GROUPS = (
    ("mn1", re.compile(r"\.xmn1\.")),
    ("loads", re.compile(r"\.xtia\.xamp\.")),
    ("feedback", re.compile(r"\.xtia\.xfb\.")),
    ("follower", re.compile(r"\.xfol\.")),
    ("bias", re.compile(r"\.xbias\.|\.xcore\.")),
)

# the noise bench's copy of the front end from its schematic leaf cells
SCHEMATIC_COPY = "xcells"


def run_folder():
    """The folder of the current run, from signoff's environment."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def idle_current(plot, start, stop):
    """Supply current in mA, averaged over a stretch with no hit."""
    time = plot["time"]
    supply = -sum(waveform.average(time, plot[name], start, stop) for name in SUPPLY_CURRENTS)
    return supply * 1e3


def hit_windows(end):
    """Each hit with the time window in which its firing must lie."""
    starts = [time for _, time in HITS]
    stops = starts[1:] + [end]
    return [(charge, start, stop) for (charge, _), start, stop in zip(HITS, starts, stops)]


def fires_once(time, out, level, end):
    """Edges and TOT of each hit, and whether every hit fired exactly once.

    A hit passes when OUT rises once in its window and falls again within
    it. Firing before the first hit fails, and the TOT of the larger
    charge must exceed that of the smaller.
    """
    early = waveform.pulses(time, out, level, time[0], HITS[0][1])
    ok = not early and out[0] < level
    figures = {}
    tots = []
    for charge, start, stop in hit_windows(end):
        found = waveform.pulses(time, out, level, start, stop)
        figures[f"firings_{charge}fc"] = len(found)
        if len(found) != 1 or found[0][1] is None or found[0][1] >= stop:
            ok = False
            tots.append(None)
            continue
        lead, trail = found[0]
        figures[f"toa_{charge}fc_ns"] = (lead - start) * 1e9
        figures[f"tot_{charge}fc_ns"] = (trail - lead) * 1e9
        tots.append(trail - lead)
    if None in tots or any(later <= earlier for earlier, later in zip(tots, tots[1:])):
        ok = False
    figures["fires_ok"] = 1 if ok else 0
    return figures


def scan_trips(time, out, vref, level):
    """Switching levels of the threshold scan and the OUT edges of each ramp.

    VREF rises through FOL and falls back. Each switching level is VREF at the
    first flip of OUT on its own side of VREF's peak: OUT falls on the way up
    and rises on the way down. A comparator with almost no hysteresis can flip
    back and forth within nanoseconds of a slow crossing, and taking any later
    edge would read the ramp's own slope as hysteresis.
    """
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    turn = time[int(np.argmax(vref))]
    falls = waveform.crossings(time, out, level, "fall")
    rises = waveform.crossings(time, out, level, "rise")
    up_edges = np.sort(np.concatenate((falls[falls < turn], rises[rises < turn])))
    down_edges = np.sort(np.concatenate((falls[falls > turn], rises[rises > turn])))
    if out[0] < level:
        raise MeasureError("OUT is low before the scan has reached the switching point")
    if not up_edges.size or up_edges[0] not in falls:
        raise MeasureError("OUT does not fall while VREF rises")
    if not down_edges.size or down_edges[0] not in rises:
        raise MeasureError("OUT does not rise while VREF falls")
    up = float(np.interp(up_edges[0], time, vref))
    down = float(np.interp(down_edges[0], time, vref))
    return {"baseline_v": (up + down) / 2, "hysteresis_mv": (up - down) * 1e3,
            "scan_edges_up": up_edges.size, "scan_edges_down": down_edges.size}


def pulse(folder):
    scan = rawfile.plot_named(folder / "scan.raw", "transient")
    level = supply_voltage() / 2
    figures = scan_trips(scan["time"], scan["v(out)"], scan["v(xfe.vref)"], level)

    plot = rawfile.plot_named(folder / "pulse.raw", "transient")
    time = plot["time"]
    end = time[-1]
    figures.update(fires_once(time, plot["v(out)"], level, end))

    first = HITS[0][1]
    fol_rest = waveform.average(time, plot[FOL], first - 3e-9, first - 0.5e-9)
    charge, start, stop = hit_windows(end)[-1]
    fol_peak = waveform.peak(time, plot[FOL], start, stop)
    figures["fol_baseline_v"] = fol_rest
    figures["gain_mv_per_fc"] = (fol_peak - fol_rest) * 1e3 / charge
    figures["idd_ma"] = idle_current(plot, 2e-9, first - 0.5e-9)
    return figures


def noise(folder):
    plots = [p for p in rawfile.read(folder / "noise.raw") if p.name.lower().startswith("integrated")]
    if len(plots) != 3:
        raise MeasureError(f"expected three integrated noise plots, found {len(plots)}")
    fol, vref, fol_cells = plots
    figures = {"vn_fol_mv": float(fol["onoise_total"][0]) * 1e3,
               "vn_vref_mv": float(vref["onoise_total"][0]) * 1e3,
               "vn_fol_cells_mv": float(fol_cells["onoise_total"][0]) * 1e3}
    figures.update(noise_shares(fol_cells, SCHEMATIC_COPY))
    return figures


def device_noise(plot):
    """Integrated output noise of each device, in V rms, from ngspice's summary.

    A MOSFET's total has no suffix after its model name, and a resistor's
    has no _thermal or _1overf suffix; the suffixed vectors are parts of
    those totals.
    """
    devices = {}
    for name, vector in plot.vectors.items():
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if not name.startswith("onoise_total") or name == "onoise_total":
            continue
        if name.endswith(("_thermal", "_1overf")):
            continue
        if re.search(r"\.msky130_fd_pr__\w+\.\w+$", name):
            continue
        devices[name] = float(vector[0])
    return devices


def noise_shares(plot, instance):
    """Share of the output noise power of each group of devices, in percent.

    Only the devices under the top-level instance are counted. Every group
    must hold at least one device that shows noise, because extraction
    renumbers devices and a group that matches nothing would read zero.
    """
    inside = re.compile(rf"\.{re.escape(instance)}\.")
    total = float(plot["onoise_total"][0]) ** 2
    if not total > 0:
        raise MeasureError("the noise summary has no total output noise")
    powers = {name: 0.0 for name, _ in NOISE_GROUPS}
    powers["other"] = 0.0
    for name, rms in device_noise(plot).items():
        if not inside.search(name):
            continue
        group = next((g for g, pattern in NOISE_GROUPS if pattern.search(name)), "other")
        powers[group] += rms ** 2
    empty = [name for name, _ in NOISE_GROUPS if not powers[name] > 0]
    if empty:
        raise MeasureError(f"no device of {instance} shows noise in group {', '.join(empty)}")
    shares = {f"noise_share_{g}_pct": 100 * p / total for g, p in powers.items()}
    shares["noise_loads_bias_of_mn1_pct"] = 100 * (powers["loads"] + powers["bias"]) / powers["mn1"]
    return shares


def device_spectra(plot):
    """Output noise density of each device, in V/sqrt(Hz), from a spectrum plot.

    The names are those of device_noise without the _total part, and the
    suffixed parts of a device are left out in the same way.
    """
    devices = {}
    for name, vector in plot.vectors.items():
        if not name.startswith(("onoise.", "onoise_r.")):
            continue
        if name.endswith(("_thermal", "_1overf")):
            continue
        if re.search(r"\.msky130_fd_pr__\w+\.\w+$", name):
            continue
        devices[name] = np.abs(vector)
    return devices


def band_integral(frequency, density, band):
    """RMS of a noise density integrated over band, in the density's unit times sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum needs rising frequencies")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the noise spectrum does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density) & (density > 0)):
        raise MeasureError("the noise spectrum holds a value that is not finite and positive")

    # cut the band out of the sweep, with its edges interpolated on log-log axes
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(density))
    power = np.exp(2 * log_density) * grid

    # integrate on ln f, where the log grid of the sweep is even
    return float(np.sqrt(np.trapezoid(power, np.log(grid))))


def discriminator_noise(fol, stage3, band=NOISE_BAND):
    """Noise of the discriminator's own devices referred to FOL, in V rms, and the gain used.

    fol and stage3 are spectrum plots of two noise runs from the same
    source, one at FOL and one at the stage 3 outputs. The gain from FOL to
    stage 3 is the ratio of their source-to-output gains, onoise over inoise.
    The own noise is integrated at stage 3 and divided by that gain at the
    band's low edge. Referring it frequency by frequency instead would
    divide the noise above the stages' bandwidth by a gain that has fallen
    below 1, although the pulse's edge never reaches stage 3 there.
    """
    frequency = np.asarray(stage3["frequency"].real, dtype=float)
    if not np.allclose(np.asarray(fol["frequency"].real, dtype=float), frequency, rtol=1e-9):
        raise MeasureError("the two noise runs have different frequencies")

    to_fol = np.abs(fol["onoise_spectrum"]) / np.abs(fol["inoise_spectrum"])
    to_stage3 = np.abs(stage3["onoise_spectrum"]) / np.abs(stage3["inoise_spectrum"])
    gain = to_stage3 / to_fol
    if not np.all(np.isfinite(gain) & (gain > 0)):
        raise MeasureError("no gain from FOL to the discriminator's stage 3")
    low_gain = float(np.interp(np.log(band[0]), np.log(frequency), gain))

    own = [density for name, density in device_spectra(stage3).items() if DISCRIMINATOR.search(name)]
    if not own:
        raise MeasureError("the stage 3 noise run lists no discriminator device")
    density = np.sqrt(sum(d ** 2 for d in own))
    return band_integral(frequency, density, band) / low_gain, low_gain


def jitter(folder):
    plots = rawfile.read(folder / "jitter.raw")
    integrated = [p for p in plots if p.name.lower().startswith("integrated")]
    spectra = [p for p in plots if p.name.lower().startswith("noise spectral")]
    transient = [p for p in plots if p.name.lower().startswith("transient")]
    if len(integrated) != 1 or len(spectra) != 2 or len(transient) != 1:
        raise MeasureError("jitter.raw must hold one integrated noise plot, two noise spectra "
                           "and one transient")
    vn_fol = float(integrated[0]["onoise_total"][0])
    vn_disc, disc_gain = discriminator_noise(*spectra)
    vn = float(np.hypot(vn_fol, vn_disc))

    plot = transient[0]
    time = plot["time"]
    first = HITS[0][1]
    fol_rest = waveform.average(time, plot[FOL], first - 3e-9, first - 0.5e-9)
    figures = {"vn_fol_mv": vn_fol * 1e3, "vn_disc_mv": vn_disc * 1e3, "vn_total_mv": vn * 1e3,
               "disc_gain": disc_gain}
    for charge, start, _ in hit_windows(time[-1]):
        slope = waveform.slope_at(time, plot[FOL], fol_rest + 5e-3, 50e-12, after=start)
        figures[f"slope_{charge}fc_mv_per_ns"] = slope * 1e-6
        figures[f"le_jitter_{charge}fc_ps"] = vn / slope * 1e12
    figures["idd_ma"] = idle_current(plot, 2e-9, first - 0.5e-9)
    return figures


def power(folder):
    plot = rawfile.plot_named(folder / "power.raw", "transient")
    time = plot["time"]
    supply_ma = idle_current(plot, time[-1] - 25e-9, time[-1])
    return {"power_mw": supply_ma * supply_voltage(), "idd_ma": supply_ma}


BENCHES = {"pulse": pulse, "noise": noise, "jitter": jitter, "power": power}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gougetiming.posts {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_folder())
    except (rawfile.RawFileError, MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
