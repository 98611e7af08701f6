"""Resistor-string model: transfer, linearity, tap resistance"""

import numpy as np
import pytest

from model import dac
from model.dac import DacModelError

UNIT = 62.0
BOTTOM = 19.1e3
TOP = 14 * 19.1e3
SUPPLY = 1.8


def test_ideal_string_has_no_inl_and_the_exact_lsb():
    print("1024 equal units between 19.1 kohm and 267.4 kohm")
    units = np.full(dac.CODES, UNIT)
    vout = dac.transfer(units, BOTTOM, TOP, SUPPLY)
    total = BOTTOM + dac.CODES * UNIT + TOP
    assert vout[0] == pytest.approx(SUPPLY * BOTTOM / total, rel=1e-12)
    assert vout[1023] == pytest.approx(SUPPLY * (BOTTOM + 1023 * UNIT) / total, rel=1e-12)
    lsb, inl, dnl = dac.linearity(vout)
    assert lsb == pytest.approx(SUPPLY * UNIT / total, rel=1e-12)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert dac.monotonic(vout)


@pytest.mark.parametrize("doubled", [0, 300, 1022])
def test_one_unit_of_twice_the_value_gives_its_known_dnl(doubled):
    print(f"unit {doubled} at 2x: code {doubled + 1} steps by two units")
    units = np.full(dac.CODES, UNIT)
    units[doubled] = 2 * UNIT
    _, inl, dnl = dac.linearity(dac.transfer(units, BOTTOM, TOP, SUPPLY))
    # the end-point LSB is 1024 units over 1023 steps
    assert dnl[doubled + 1] == pytest.approx(2 * 1023 / 1024 - 1, abs=1e-9)
    others = np.delete(dnl[1:], doubled)
    assert np.allclose(others, 1023 / 1024 - 1, atol=1e-9)
    assert inl[doubled + 1] - inl[doubled] == pytest.approx(dnl[doubled + 1], abs=1e-9)


def test_the_unit_above_the_last_tap_moves_no_step():
    units = np.full(dac.CODES, UNIT)
    units[1023] = 2 * UNIT
    _, inl, dnl = dac.linearity(dac.transfer(units, BOTTOM, TOP, SUPPLY))
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_a_dip_is_not_monotonic():
    vout = np.linspace(0.1, 0.4, 1024)
    vout[600] = vout[598]
    assert not dac.monotonic(vout)
    assert dac.monotonic(np.linspace(0.1, 0.4, 1024))


def test_a_falling_transfer_has_no_lsb():
    with pytest.raises(DacModelError):
        dac.linearity(np.linspace(0.4, 0.1, 1024))


@pytest.mark.parametrize("bad", [np.nan, -1.0, 0.0])
def test_garbled_units_fail(bad):
    units = np.full(dac.CODES, UNIT)
    units[5] = bad
    with pytest.raises(DacModelError):
        dac.transfer(units, BOTTOM, TOP, SUPPLY)


def test_tap_resistance_is_both_sides_in_parallel_plus_the_tree():
    units = np.full(dac.CODES, UNIT)
    taps = dac.tap_resistance(units, BOTTOM, TOP, switches=10e3)
    total = BOTTOM + dac.CODES * UNIT + TOP
    assert taps[0] == pytest.approx(BOTTOM * (total - BOTTOM) / total + 10e3)
    below = BOTTOM + 1023 * UNIT
    assert taps[1023] == pytest.approx(below * (total - below) / total + 10e3)


def test_unit_sigma_of_a_known_sample():
    assert dac.unit_sigma([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    with pytest.raises(DacModelError):
        dac.unit_sigma([1.0, 2.0])


def test_strings_are_drawn_from_a_fixed_seed():
    first = dac.draw_strings(UNIT, 0.01, 3, seed=7)
    again = dac.draw_strings(UNIT, 0.01, 3, seed=7)
    assert np.array_equal(first, again)
    assert first.shape == (3, dac.CODES)
    assert np.std(first) / UNIT == pytest.approx(0.01, rel=0.05)
    assert np.all(dac.draw_strings(UNIT, 0.0, 2, seed=7) == UNIT)


@pytest.mark.parametrize("order", [(1, 512), (512, 1)])
def test_worst_error_picks_the_larger_in_either_order(order):
    print(f"model off by 0.2 LSB at code {order[0]} and 0.7 LSB at code {order[1]}")
    lsb = 1e-3
    model = np.arange(1024) * lsb
    measured = {order[0]: model[order[0]] + 0.2 * lsb, order[1]: model[order[1]] - 0.7 * lsb}
    worst, code = dac.worst_error_lsb(model, measured, lsb)
    assert worst == pytest.approx(0.7)
    assert code == order[1]


def test_worst_error_needs_measured_codes_inside_the_model():
    model = np.arange(1024) * 1e-3
    with pytest.raises(DacModelError):
        dac.worst_error_lsb(model, {}, 1e-3)
    with pytest.raises(DacModelError):
        dac.worst_error_lsb(model, {1024: 1.0}, 1e-3)
