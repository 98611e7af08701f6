"""Landau charge sample"""

import numpy as np
from scipy import stats

# most probable value 15.000 fC, since SciPy puts the standard mode at -0.42931
LOCATION_FC = 15.8586
SCALE_FC = 2.0
LOWEST_FC = 6.0
SIZE = 20000


def sample(size=SIZE, lowest_fc=LOWEST_FC):
    """Charges in fC at the quantiles (i - 1/2)/size, i = 1..size, above lowest_fc.

    The quantiles are taken from the survival function, so the far tail
    keeps its precision; the result rises with i.
    """
    distribution = stats.landau(loc=LOCATION_FC, scale=SCALE_FC)
    probability = (np.arange(1, size + 1) - 0.5) / size
    return distribution.isf((1 - probability) * distribution.sf(lowest_fc))
