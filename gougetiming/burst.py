"""Figures of the burst bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile, waveform
from .waveform import MeasureError

LONE = "burst_6fc.raw"
# large hits: (label, raw file)
LARGE = (("0p2pc", "burst_0p2pc.raw"), ("1pc", "burst_1pc.raw"),
         ("5pc", "burst_5pc.raw"), ("60pc", "burst_60pc.raw"))
KICK_AFTER = "1pc"

FOLLOW_DELAY = 25e-9
PLACEMENT_TOLERANCE = 50e-12
QUIET = 10e-9
IDLE_START = 2e-9

SENSOR = "@i.xsensor.isignal[current]"
SUPPLY_CURRENTS = ("i(v.xvdda.vsource)", "i(v.xvddd.vsource)")


def hit_starts(time, current):
    """Start of every sensor pulse: the last sample at zero current before it.

    The pulses are piecewise linear from exactly zero, and the simulator
    puts a time point on each corner, so that sample is the start itself.
    """
    active = np.abs(np.asarray(current, dtype=float)) > 0
    begins = np.flatnonzero(~active[:-1] & active[1:])
    if active[0]:
        raise MeasureError("the sensor current is not zero at the start of the record")
    return [float(time[index]) for index in begins]


def edges_between(time, out, level, start, stop):
    """Leading edges of OUT in [start, stop) and its last fall before stop."""
    rises = waveform.crossings(time, out, level, "rise")
    falls = waveform.crossings(time, out, level, "fall")
    leads = rises[(rises >= start) & (rises < stop)]
    trails = falls[(falls >= start) & (falls < stop)]
    return leads, (float(trails[-1]) if trails.size else None)


def fires_clean(time, out, level):
    """OUT starts low and the record ends low after a quiet stretch."""
    falls = waveform.crossings(time, out, level, "fall")
    last_fall = falls[-1] if falls.size else time[0]
    return out[0] < level and out[-1] < level and last_fall <= time[-1] - QUIET


def lone_hit(plot, level):
    """Firings and TOA of the lone 6 fC hit."""
    time, out = plot["time"], plot["v(out)"]
    starts = hit_starts(time, plot[SENSOR])
    if len(starts) != 1:
        raise MeasureError(f"the lone record holds {len(starts)} hits, not one")
    leads, trail = edges_between(time, out, level, time[0], time[-1] + 1)
    ok = len(leads) == 1 and leads[0] >= starts[0] and trail is not None and fires_clean(time, out, level)
    return {"firings": len(leads), "ok": ok,
            "toa": float(leads[0] - starts[0]) if leads.size else None,
            "idd_ma": idle_current_ma(plot, IDLE_START, starts[0] - 0.5e-9)}


def burst_pair(plot, level):
    """Firings, edges and VREF of a large hit and the 6 fC hit that follows it."""
    time, out = plot["time"], plot["v(out)"]
    starts = hit_starts(time, plot[SENSOR])
    if len(starts) != 2:
        raise MeasureError(f"the burst record holds {len(starts)} hits, not two")
    large, follow = starts
    large_leads, large_fall = edges_between(time, out, level, time[0], follow)
    follow_leads, follow_fall = edges_between(time, out, level, follow, time[-1] + 1)
    if large_fall is None:
        raise MeasureError("OUT does not fall after the large hit")
    if abs(follow - large_fall - FOLLOW_DELAY) > PLACEMENT_TOLERANCE:
        raise MeasureError(f"the 6 fC hit starts {(follow - large_fall) * 1e9:.3f} ns "
                           f"after OUT falls, not {FOLLOW_DELAY * 1e9:g} ns")
    large_ok = len(large_leads) == 1 and large_leads[0] >= large
    follow_ok = (len(follow_leads) == 1 and follow_fall is not None
                 and follow_fall > follow_leads[0] and fires_clean(time, out, level))
    vref = plot["v(xfe.vref)"]
    return {
        "large_firings": len(large_leads),
        "follow_firings": len(follow_leads),
        "ok": large_ok and follow_ok,
        "large_toa": float(large_leads[0] - large) if large_leads.size else None,
        "large_tot": float(large_fall - large_leads[0]) if large_ok else None,
        "follow_toa": float(follow_leads[0] - follow) if follow_leads.size else None,
        "vref_before": waveform.average(time, vref, IDLE_START, large - 0.5e-9),
        "vref_after": float(np.interp(follow, time, vref)),
    }


def idle_current_ma(plot, start, stop):
    time = plot["time"]
    return -sum(waveform.average(time, plot[name], start, stop) for name in SUPPLY_CURRENTS) * 1e3


def burst_figures(lone, pairs):
    """Figures from the lone hit and the pairs by label; also the misfires found."""
    figures = {"firings_6fc": lone["firings"]}
    problems = [] if lone["ok"] else [f"the lone 6 fC hit fired {lone['firings']} times or did not recover"]
    if lone["toa"] is not None:
        figures["toa_6fc_ns"] = lone["toa"] * 1e9
    for label, pair in pairs.items():
        figures[f"firings_{label}"] = pair["large_firings"]
        figures[f"firings_6fc_after_{label}"] = pair["follow_firings"]
        if not pair["ok"]:
            problems.append(f"the {label} hit or the 6 fC hit after it did not fire exactly once")
            continue
        figures[f"toa_{label}_ns"] = pair["large_toa"] * 1e9
        figures[f"tot_{label}_ns"] = pair["large_tot"] * 1e9
        if lone["ok"]:
            figures[f"toa_shift_{label}_ps"] = (pair["follow_toa"] - lone["toa"]) * 1e12
    kick = pairs[KICK_AFTER]
    shift = (kick["vref_after"] - kick["vref_before"]) * 1e3
    figures["vref_shift_mv"] = shift
    figures["vref_kick_mv"] = abs(shift)
    figures["burst_fires_ok"] = 0 if problems else 1
    figures["idd_ma"] = lone["idd_ma"]
    return figures, problems


def level():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text) / 2


def measure(folder):
    threshold = level()
    lone = lone_hit(rawfile.plot_named(folder / LONE, "transient"), threshold)
    pairs = {label: burst_pair(rawfile.plot_named(folder / name, "transient"), threshold)
             for label, name in LARGE}
    return burst_figures(lone, pairs)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures, problems = measure(Path(folder))
    except (rawfile.RawFileError, MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
