"""Resistor-string DAC model"""

import numpy as np

CODES = 1024


class DacModelError(Exception):
    """Resistor values or a transfer on which the model has no defined answer."""


def _positive(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values) & (values > 0)):
        raise DacModelError(f"{name} must be finite and positive")
    return values


def taps_below(units, bottom):
    """Resistance from VSS to the tap of every code; code k sits at the bottom of unit k."""
    units = _positive(units, "the unit resistances")
    bottom = float(_positive(bottom, "the bottom resistance"))
    return bottom + np.concatenate(([0.0], np.cumsum(units)[:-1]))


def transfer(units, bottom, top, supply):
    """Output voltage of every code of a string between a bottom and a top resistor."""
    below = taps_below(units, bottom)
    total = bottom + np.sum(units) + float(_positive(top, "the top resistance"))
    return float(supply) * below / total


def tap_resistance(units, bottom, top, switches=0.0):
    """Thevenin resistance at the output of every code: the two sides of the tap in parallel, plus the tree."""
    below = taps_below(units, bottom)
    total = bottom + np.sum(units) + float(_positive(top, "the top resistance"))
    return below * (total - below) / total + switches


def linearity(vout):
    """LSB, INL and DNL in LSB against the line through both ends; DNL of code 0 is 0."""
    vout = np.asarray(vout, dtype=float)
    if vout.ndim != 1 or vout.size < 2 or not np.all(np.isfinite(vout)):
        raise DacModelError("the transfer must be a finite list of two codes or more")
    lsb = (vout[-1] - vout[0]) / (vout.size - 1)
    if lsb <= 0:
        raise DacModelError("the transfer does not rise from its first to its last code")
    codes = np.arange(vout.size)
    inl = (vout - (vout[0] + lsb * codes)) / lsb
    dnl = np.concatenate(([0.0], np.diff(vout) / lsb - 1))
    return lsb, inl, dnl


def monotonic(vout):
    """Whether every code lies above the one before it."""
    return bool(np.all(np.diff(np.asarray(vout, dtype=float)) > 0))


def unit_sigma(resistances):
    """Relative standard deviation of a sample of unit resistances."""
    resistances = _positive(resistances, "the sampled units")
    if resistances.size < 3:
        raise DacModelError("at least three sampled units are needed for a spread")
    return float(np.std(resistances, ddof=1) / np.mean(resistances))


def draw_strings(nominal, sigma, count, seed, codes=CODES):
    """Unit resistances of count strings, each unit drawn with a relative sigma."""
    if not sigma >= 0:
        raise DacModelError("the unit sigma must be zero or positive")
    generator = np.random.default_rng(seed)
    return nominal * (1 + sigma * generator.standard_normal((count, codes)))


def worst_error_lsb(model_vout, measured, lsb):
    """Largest distance in LSB between the model and measured codes, and the code where it lies.

    measured maps code to output voltage. Equal distances keep the lower code.
    """
    if not measured:
        raise DacModelError("no measured code to compare with")
    worst_code, worst = None, -1.0
    for code in sorted(measured):
        if not 0 <= code < len(model_vout):
            raise DacModelError(f"measured code {code} lies outside the model")
        error = abs(model_vout[code] - measured[code]) / lsb
        if error > worst:
            worst_code, worst = code, error
    return worst, worst_code
