"""Landau charge sample"""

import numpy as np
import pytest

from gougetiming import landau


@pytest.fixture(scope="module")
def charges():
    print("drawing the 20,000 quantiles above 6 fC")
    return landau.sample()


def test_sample_has_twenty_thousand_charges_none_under_6fc(charges):
    assert charges.size == 20000
    assert charges.min() >= 6.0
    assert np.all(np.diff(charges) > 0)


def test_sample_mode_is_15fc(charges):
    counts, edges = np.histogram(charges, bins=np.arange(6.0, 40.0, 0.5))
    peak = (edges[np.argmax(counts)] + edges[np.argmax(counts) + 1]) / 2
    print(f"histogram peak at {peak} fC")
    assert peak == pytest.approx(15.0, abs=0.5)


def test_sample_tail_reaches_51pc(charges):
    print(f"largest charge {charges.max():.0f} fC, {np.sum(charges > 200)} above 200 fC")
    assert charges.max() == pytest.approx(50958, rel=0.01)
    assert np.sum(charges > 200) == 142


def test_sample_needs_no_seed(charges):
    assert np.array_equal(landau.sample(), charges)
