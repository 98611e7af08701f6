"""Discriminator delay runs of the model bench"""

import csv
from pathlib import Path

import numpy as np

from model.delay import DelayTable, grid
from . import rawfile, waveform
from .waveform import MeasureError

TEMPLATE = Path("benches/discriminator_delay.sp")
TABLE = "discriminator_delay.csv"

OVERDRIVE_POINTS = 8
SCALE_POINTS = 5

START_NS = 1.0
HOLD_NS = 2.0
# the falling ramp keeps its slope for at most this long before the crossing
RAMP_NS = 1.5
DROP_NS = 0.5
SETTLE_NS = 3.0
MAX_STEP = 5e-12
# largest error of the piecewise-linear pulse, as a share of its height
SHAPE_TOLERANCE = 2e-4


def raw_name(index):
    return f"delay_{index:03d}.raw"


def group_names(number):
    """Deck and log of one group of delay runs."""
    return f"discriminator_delay_group{number}.sp", f"discriminator_delay_group{number}.log"


# stimulus

def simplify(time, value, tolerance):
    """Fewest points whose piecewise-linear curve stays within tolerance of the samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    kept = [0]
    start = 0
    while start < time.size - 1:
        end = start + 1
        while end + 1 < time.size:
            span = slice(start, end + 2)
            chord = np.interp(time[span], time[[start, end + 1]], value[[start, end + 1]])
            if np.max(np.abs(chord - value[span])) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return time[kept], value[kept]


def pulse(family, amplitude_mv, time_scale, fall_slope, rest_mv):
    """Points (ns, mV) of one run's INP drive.

    The rising half is the family's pulse, amplitude_mv high and stretched
    by time_scale. It holds its peak, then falls at fall_slope (mV/ns,
    positive) through the threshold and settles exponentially on the rest
    level with the same slope.
    """
    threshold_mv = rest_mv + family.step_mv
    overdrive = amplitude_mv - family.step_mv
    rise_time, rise_height = simplify(family.time_ns, family.height, SHAPE_TOLERANCE)
    times = [0.0]
    values = [rest_mv]
    times += list(START_NS + (rise_time - rise_time[0]) * time_scale)
    values += list(rest_mv + amplitude_mv * rise_height)

    # hold the peak, then fall to the ramp's start
    now = times[-1] + HOLD_NS
    times.append(now)
    values.append(threshold_mv + overdrive)
    ramp = min(overdrive, fall_slope * RAMP_NS)
    if ramp < overdrive:
        now += DROP_NS
        times.append(now)
        values.append(threshold_mv + ramp)

    # ramp through the threshold, then settle
    now += ramp / fall_slope
    times.append(now)
    values.append(threshold_mv)
    decay = family.step_mv / fall_slope
    for share in np.concatenate((np.linspace(0.05, 1, 20), np.linspace(1.25, 5, 16))):
        times.append(now + share * decay)
        values.append(rest_mv + family.step_mv * np.exp(-share))
    times.append(times[-1] + SETTLE_NS)
    values.append(rest_mv)
    return np.array(times), np.array(values)


def run_grid(families, edges_by_step):
    """Grids of overdrive, time scale and falling slope that cover every template edge."""
    steps = list(edges_by_step)
    overdrive = np.concatenate([edges_by_step[step]["overdrive_mv"] for step in steps])
    lead = np.concatenate([families[step].scale(edges_by_step[step]["lead_slope"],
                                                edges_by_step[step]["overdrive_mv"])[1] for step in steps])
    fall = -np.concatenate([edges_by_step[step]["trail_slope"] for step in steps])
    if np.any(fall <= 0) or np.any(overdrive <= 0) or np.any(lead <= 0):
        raise MeasureError("a template edge has a slope or overdrive of the wrong sign")
    return (grid(overdrive.min(), overdrive.max(), OVERDRIVE_POINTS),
            grid(lead.min(), lead.max(), SCALE_POINTS),
            grid(fall.min(), fall.max(), SCALE_POINTS))


def runs(families, grids, rest_mv):
    """One run for each threshold step, overdrive, and pair of time scale and falling slope."""
    overdrive, time_scale, fall_slope = grids
    found = []
    for step, family in families.items():
        for row, drive in enumerate(overdrive):
            for column, (scale, slope) in enumerate(zip(time_scale, fall_slope)):
                time, value = pulse(family, drive + family.step_mv, scale, slope, rest_mv)
                found.append({"step": step, "row": row, "column": column, "index": len(found),
                              "threshold_mv": rest_mv + family.step_mv,
                              "time_ns": time, "value_mv": value})
    return found


def run_commands(run):
    points = " ".join(f"{t * 1e-9:.9e} {v * 1e-3:.7f}" for t, v in zip(run["time_ns"], run["value_mv"]))
    stop = run["time_ns"][-1] * 1e-9
    return "\n".join((f"* step {run['step']:g} mV, overdrive {run['row']}, scale {run['column']}",
                      f"alter v.xvth.vlevel dc = {run['threshold_mv'] * 1e-3:.7f}",
                      f"alter @vpulse[pwl] = [ {points} ]",
                      f"tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
                      f"write {raw_name(run['index'])} v(inp) v(out)",
                      "destroy all"))


def deck_text(template, root, header, netlist, hys, rest_v, planned):
    fields = {"@HEADER@": str(header), "@NETLIST@": str(netlist), "@ROOT@": str(root),
              "@HYS@": str(hys), "@THRESHOLD@": f"{planned[0]['threshold_mv'] * 1e-3:.7f}",
              "@REST@": f"{rest_v:.7f}", "@RUNS@": "\n\n".join(run_commands(run) for run in planned)}
    text = template
    for field, value in fields.items():
        text = text.replace(field, value)
    return text


# measurement

def delays(time, inp, out, threshold, level):
    """Leading and trailing delay in ps from INP crossing the threshold to OUT crossing level."""
    rises = waveform.crossings(time, inp, threshold, "rise")
    falls = waveform.crossings(time, inp, threshold, "fall")
    out_rises = waveform.crossings(time, out, level, "rise")
    out_falls = waveform.crossings(time, out, level, "fall")
    counts = (rises.size, falls.size, out_rises.size, out_falls.size)
    if counts != (1, 1, 1, 1) or out[0] >= level:
        raise MeasureError(f"a delay run must cross once each way at INP and OUT, not "
                           f"{counts[0]}, {counts[1]}, {counts[2]} and {counts[3]} times")
    if not rises[0] < out_rises[0] < falls[0] < out_falls[0]:
        raise MeasureError("a delay run's edges are out of order")
    return (out_rises[0] - rises[0]) * 1e12, (out_falls[0] - falls[0]) * 1e12


def measure(folder, planned, shape, level):
    """Delay tables in ps of each threshold step, one cell a run, from the runs' raw files."""
    lead = {run["step"]: np.full(shape, np.nan) for run in planned}
    trail = {run["step"]: np.full(shape, np.nan) for run in planned}
    for run in planned:
        path = Path(folder) / raw_name(run["index"])
        plot = rawfile.plot_named(path, "transient")
        time = plot["time"]
        if time[-1] < run["time_ns"][-1] * 1e-9 - 1e-12:
            raise MeasureError(f"{path.name} ends at {time[-1]:.4g} s, before its stimulus")
        try:
            cell = (run["row"], run["column"])
            lead[run["step"]][cell], trail[run["step"]][cell] = delays(
                time, plot["v(inp)"], plot["v(out)"], run["threshold_mv"] * 1e-3, level)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    return lead, trail


def tables_from_runs(folder, families, grids, planned, level):
    overdrive, time_scale, fall_slope = grids
    lead, trail = measure(folder, planned, (overdrive.size, time_scale.size), level)
    return {step: DelayTable(overdrive, time_scale, fall_slope, lead[step], trail[step], family)
            for step, family in families.items()}


def write_tables(path, tables):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["step_mv", "overdrive_mv", "time_scale", "fall_slope_mv_per_ns", "lead_ps", "trail_ps"])
        for step, table in tables.items():
            for row, drive in enumerate(table.overdrive_mv):
                for column in range(len(table.time_scale)):
                    writer.writerow([f"{step:g}", f"{drive:.6g}", f"{table.time_scale[column]:.6g}",
                                     f"{table.fall_slope[column]:.6g}", f"{table.lead_ps[row, column]:.6g}",
                                     f"{table.trail_ps[row, column]:.6g}"])
