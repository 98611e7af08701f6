"""FOL templates of the charge ladder"""

import numpy as np
from scipy.interpolate import PchipInterpolator

from gougetiming import waveform

# span of the line fitted through a crossing for its slope, in ns
SLOPE_SPAN_NS = 0.02

FEATURES = ("lead_ns", "lead_slope", "trail_ns", "trail_slope", "overdrive_mv")


class ModelError(Exception):
    """Model inputs that do not cover what the model is asked for."""


def slope_through(time_ns, value_mv, crossing_ns, span_ns=SLOPE_SPAN_NS):
    """dV/dt in mV/ns of a straight line fitted over span centred on a crossing."""
    grid = np.linspace(crossing_ns - span_ns / 2, crossing_ns + span_ns / 2, 21)
    if grid[0] < time_ns[0] or grid[-1] > time_ns[-1]:
        raise ModelError(f"the slope span at {crossing_ns:g} ns runs past the template")
    slope, _ = np.polyfit(grid - crossing_ns, np.interp(grid, time_ns, value_mv), 1)
    return float(slope)


def edges(time_ns, fol_mv, level_mv, after_ns):
    """Crossings of level by one FOL pulse, their slopes and the peak's overdrive.

    The pulse must rise through the level once after the hit and fall
    through it once afterwards; a template that crosses again, or never
    comes back down, has no single leading and trailing edge.
    """
    time_ns = np.asarray(time_ns, dtype=float)
    fol_mv = np.asarray(fol_mv, dtype=float)
    rises = waveform.crossings(time_ns, fol_mv, level_mv, "rise")
    falls = waveform.crossings(time_ns, fol_mv, level_mv, "fall")
    rises, falls = rises[rises >= after_ns], falls[falls >= after_ns]
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise ModelError(f"the template crosses {level_mv:.2f} mV {rises.size} times rising and "
                         f"{falls.size} times falling after {after_ns:g} ns")

    lead, trail = rises[0], falls[0]
    above = (time_ns >= lead) & (time_ns <= trail)
    return {"lead_ns": float(lead),
            "lead_slope": slope_through(time_ns, fol_mv, lead),
            "trail_ns": float(trail),
            "trail_slope": slope_through(time_ns, fol_mv, trail),
            "overdrive_mv": float(fol_mv[above].max() - level_mv)}


def ladder_edges(templates, level_mv, after_ns):
    """Edges of every ladder template at one level, as arrays in ladder order.

    templates maps each charge in fC to (time in ns, FOL in mV).
    """
    charges = sorted(templates)
    rows = [edges(*templates[charge], level_mv, after_ns) for charge in charges]
    table = {name: np.array([row[name] for row in rows]) for name in FEATURES}
    table["charge_fc"] = np.array(charges, dtype=float)
    return table


def at_charges(ladder_fc, values, charges_fc):
    """Values between ladder charges, monotone cubic (PCHIP) in log charge.

    A charge outside the ladder has no template and fails.
    """
    ladder_fc = np.asarray(ladder_fc, dtype=float)
    charges_fc = np.atleast_1d(np.asarray(charges_fc, dtype=float))
    outside = (charges_fc < ladder_fc[0]) | (charges_fc > ladder_fc[-1])
    if outside.any():
        raise ModelError(f"{outside.sum()} charges lie outside the templates "
                         f"({ladder_fc[0]:g} to {ladder_fc[-1]:g} fC), from "
                         f"{charges_fc[outside].min():g} to {charges_fc[outside].max():g} fC")
    return PchipInterpolator(np.log(ladder_fc), values)(np.log(charges_fc))


def pulse_shape(time_ns, fol_mv, rest_mv, hit_ns):
    """Rising half of a linear-range pulse, normalised to its peak, from the hit on.

    Returns the time from the hit in ns and the normalised height, cut to
    the part that rises monotonically from the foot to the peak.
    """
    time_ns = np.asarray(time_ns, dtype=float)
    height = (np.asarray(fol_mv, dtype=float) - rest_mv)
    after = time_ns >= hit_ns
    time_ns, height = time_ns[after] - hit_ns, height[after]
    peak = int(np.argmax(height))
    if peak == 0 or height[peak] <= 0:
        raise ModelError("the reference template has no pulse after the hit")
    time_ns, height = time_ns[:peak + 1], height[:peak + 1] / height[peak]

    # keep the monotonic rise that ends at the peak, from its foot at zero height
    stalled = np.flatnonzero((height[1:] <= 0) | (np.diff(height) <= 0)) + 1
    foot = stalled[-1] if stalled.size else 0
    if height[foot] > 0:
        raise ModelError("the reference template's rise has no foot at its rest level")
    time_ns, height = time_ns[foot:], height[foot:].copy()
    time_ns[0] -= height[0] * (time_ns[1] - time_ns[0]) / (height[1] - height[0])
    height[0] = 0.0
    return time_ns, height
