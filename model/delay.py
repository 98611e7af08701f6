"""Discriminator delay against slope and overdrive"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline

from .templates import ModelError


@dataclass
class PulseFamily:
    """A linear-range FOL pulse, scaled in height and time, that feeds the leading-edge runs.

    time_ns and height are its rising half from the hit, normalised to
    the peak. step_mv is the threshold's height above the rest level.
    """
    time_ns: np.ndarray
    height: np.ndarray
    step_mv: float

    def __post_init__(self):
        self.time_ns = np.asarray(self.time_ns, dtype=float)
        self.height = np.asarray(self.height, dtype=float)
        if self.time_ns.size < 3 or np.any(np.diff(self.height) <= 0) or np.any(np.diff(self.time_ns) <= 0):
            raise ModelError("the pulse family needs a rising half that rises at every point")
        self.rate = np.gradient(self.height, self.time_ns)

    def crossing(self, amplitude_mv):
        """Time from the hit and normalised slope (1/ns) where a pulse of that height crosses."""
        fraction = self.step_mv / np.asarray(amplitude_mv, dtype=float)
        if np.any(fraction < self.height[0]) or np.any(fraction > self.height[-1]):
            raise ModelError(f"a pulse of {np.min(amplitude_mv):.4g} to {np.max(amplitude_mv):.4g} mV "
                             f"crosses the threshold outside the family's rising half")
        time_ns = np.interp(fraction, self.height, self.time_ns)
        return time_ns, np.interp(time_ns, self.time_ns, self.rate)

    def scale(self, slope, overdrive_mv):
        """Height A (mV) and time scale T of the family member with this slope and overdrive.

        The member is A times the shape stretched by T, so its slope at the
        threshold is A times the shape's rate there, divided by T.
        """
        amplitude = np.asarray(overdrive_mv, dtype=float) + self.step_mv
        _, rate = self.crossing(amplitude)
        return amplitude, amplitude * rate / np.asarray(slope, dtype=float)


def grid(low, high, points, margin=1.25):
    """Log-spaced grid that covers [low, high] with a margin at each end."""
    if not 0 < low <= high:
        raise ModelError(f"a grid needs 0 < low <= high, not {low:g} and {high:g}")
    return np.geomspace(low / margin, high * margin, points)


@dataclass
class DelayTable:
    """Leading- and trailing-edge delays in ps on a grid of the runs' coordinates.

    lead_ps is indexed by (overdrive, time scale of the pulse family) and
    trail_ps by (overdrive, falling slope in mV/ns); both are interpolated
    by bicubic splines in the logarithms of their coordinates.
    """
    overdrive_mv: np.ndarray
    time_scale: np.ndarray
    fall_slope: np.ndarray
    lead_ps: np.ndarray
    trail_ps: np.ndarray
    family: PulseFamily

    def __post_init__(self):
        for name in ("lead_ps", "trail_ps"):
            values = np.asarray(getattr(self, name), dtype=float)
            if not np.all(np.isfinite(values)):
                raise ModelError(f"the delay table's {name} holds a value that is not finite")
        self._lead = RectBivariateSpline(np.log(self.overdrive_mv), np.log(self.time_scale),
                                         np.asarray(self.lead_ps, dtype=float))
        self._trail = RectBivariateSpline(np.log(self.overdrive_mv), np.log(self.fall_slope),
                                          np.asarray(self.trail_ps, dtype=float))

    @staticmethod
    def _inside(name, values, axis):
        values = np.asarray(values, dtype=float)
        if np.any(values < axis[0] * (1 - 1e-9)) or np.any(values > axis[-1] * (1 + 1e-9)):
            raise ModelError(f"{name} from {values.min():.4g} to {values.max():.4g} lies outside the "
                             f"delay table ({axis[0]:.4g} to {axis[-1]:.4g})")
        return np.log(np.clip(values, axis[0], axis[-1]))

    def lead(self, slope, overdrive_mv):
        """Leading-edge delay in ps of a pulse with this rising slope (mV/ns) and overdrive."""
        _, time_scale = self.family.scale(slope, overdrive_mv)
        return self._lead(self._inside("overdrive", overdrive_mv, self.overdrive_mv),
                          self._inside("time scale", time_scale, self.time_scale), grid=False)

    def trail(self, slope, overdrive_mv):
        """Trailing-edge delay in ps of a pulse with this falling slope (mV/ns, negative) and overdrive."""
        return self._trail(self._inside("overdrive", overdrive_mv, self.overdrive_mv),
                           self._inside("falling slope", -np.asarray(slope, dtype=float), self.fall_slope),
                           grid=False)
