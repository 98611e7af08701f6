"""Timing model: edges, delay table, cubic fit and terms with known answers"""

import numpy as np
import pytest

from gougetiming import ladder, landau
from model import timing
from model.delay import DelayTable, PulseFamily, grid
from model.templates import ModelError, at_charges, edges, ladder_edges, pulse_shape

HIT_NS = 10.0
REST_MV = 250.0
STEP_MV = 5.0
GAIN_MV_PER_FC = 1.6
RISE_NS = 1.0
FALL_NS = 4.0
LEAD_DELAY_PS = 800.0
TRAIL_DELAY_PS = 1300.0


def triangle(charge_fc, end_ns=40.0):
    """FOL of a triangle pulse that scales with charge: 1 ns up, 4 ns down."""
    time = np.arange(0.0, end_ns, 0.005)
    height = GAIN_MV_PER_FC * charge_fc
    rising = np.clip((time - HIT_NS) / RISE_NS, 0, None)
    falling = np.clip(1 - (time - HIT_NS - RISE_NS) / FALL_NS, 0, None)
    return time, REST_MV + height * np.where(time < HIT_NS + RISE_NS, rising, falling)


def triangle_ladder():
    return {charge: triangle(charge) for charge in ladder.LADDER_FC}


def triangle_model(lead_ps=LEAD_DELAY_PS, trail_ps=TRAIL_DELAY_PS):
    """Template edges and constant delay tables of the triangle ladder, at each threshold step."""
    templates = triangle_ladder()
    shape = pulse_shape(*templates[50.0], REST_MV, HIT_NS)
    edges_by_step, tables = {}, {}
    for step in timing.STEPS_MV:
        edges_by_step[step] = ladder_edges(templates, REST_MV + STEP_MV + step, HIT_NS)
        family = PulseFamily(*shape, STEP_MV + step)
        overdrive = grid(0.5, 1e5, 6)
        tables[step] = DelayTable(overdrive, grid(0.5, 2, 5), grid(0.01, 1e5, 5),
                                  np.full((6, 5), lead_ps), np.full((6, 5), trail_ps), family)
    return edges_by_step, tables


def closed_form(charge_fc, threshold_mv=STEP_MV):
    """TOA and TOT in ns of the triangle ladder with the constant delays."""
    share = threshold_mv / (GAIN_MV_PER_FC * np.asarray(charge_fc))
    toa = RISE_NS * share + LEAD_DELAY_PS * 1e-3
    trail = RISE_NS + FALL_NS * (1 - share) + TRAIL_DELAY_PS * 1e-3
    return toa, trail - toa


# edges of one template

def test_ramp_edges_give_slope_and_overdrive():
    print("a 20 mV/ns ramp to 30 mV that falls at 5 mV/ns, crossing 5 mV")
    time = np.arange(0, 30, 0.001)
    fol = np.minimum(np.clip(20 * (time - 10), 0, 30), np.clip(30 - 5 * (time - 13), 0, None))
    found = edges(time, fol, 5.0, HIT_NS)
    assert found["lead_ns"] == pytest.approx(10.25, abs=1e-6)
    assert found["lead_slope"] == pytest.approx(20, rel=1e-6)
    assert found["trail_ns"] == pytest.approx(18.0, abs=1e-6)
    assert found["trail_slope"] == pytest.approx(-5, rel=1e-6)
    assert found["overdrive_mv"] == pytest.approx(25, abs=1e-3)


@pytest.mark.parametrize("case", ["twice", "never_back"])
def test_template_without_one_pulse_fails(case):
    time = np.arange(0, 40, 0.01)
    fol = np.where((time > 11) & (time < 13), 20.0, 0.0)
    if case == "twice":
        fol = fol + np.where((time > 20) & (time < 22), 20.0, 0.0)
    else:
        fol = np.where(time > 11, 20.0, 0.0)
    print(f"a template that crosses {case.replace('_', ' ')}")
    with pytest.raises(ModelError, match="crosses"):
        edges(time, fol, 5.0, HIT_NS)


# jitter, quantization and quadrature

def test_ramp_jitter_is_noise_over_slope():
    print("0.5 mV of noise on a 20 mV/ns ramp: 25 ps, read through dT/dVTH")
    time = np.arange(0, 30, 0.001)
    ramp = np.clip(20 * (time - 10), 0, 60) - np.clip(20 * (time - 15), 0, 60)
    below, above = (edges(time, ramp, level, HIT_NS) for level in (4.0, 6.0))
    dt_dv = (above["lead_ns"] - below["lead_ns"]) * 1e3 / 2
    assert dt_dv == pytest.approx(50.0, rel=1e-6)
    assert timing.jitter_ps(0.5, dt_dv) == pytest.approx(25.0, rel=1e-6)
    assert timing.jitter_ps(0.5, -dt_dv) == pytest.approx(25.0, rel=1e-6)


def test_uniform_40ps_bin_gives_11p5ps():
    print("times spread evenly over many bins, read to the bin below")
    times = np.linspace(0, 4000, 400001)[:-1]
    error = times - np.floor(times / 40) * 40 - 20
    assert timing.quantization_ps(40) == pytest.approx(11.547, abs=1e-3)
    assert float(np.std(error)) == pytest.approx(timing.quantization_ps(40), rel=1e-3)
    assert timing.quantization_ps(60) == pytest.approx(17.321, abs=1e-3)


@pytest.mark.parametrize("order", [(10.0, 40.0), (40.0, 10.0)])
def test_terms_weigh_each_edge_by_its_own_factor(order):
    sigma_le_dv, sigma_te_dv = order
    print(f"b = -0.25, dTOA/dVTH {sigma_le_dv:g} and dTTE/dVTH {-sigma_te_dv:g} ps/mV, vn 1 mV")
    found = timing.terms(np.array([-0.25]), np.array([sigma_le_dv]), np.array([-sigma_te_dv]),
                         1.0, 0.5, twr_ps=3.0)
    assert found["le_term_ps"][0] == pytest.approx(0.75 * sigma_le_dv)
    assert found["te_term_ps"][0] == pytest.approx(0.25 * sigma_te_dv)
    assert found["tot_bin_ps"][0] == pytest.approx(0.25 * 60 / np.sqrt(12))
    assert found["discri_ps"][0] == pytest.approx(0.5 * np.hypot(0.75 * sigma_le_dv, 0.25 * sigma_te_dv))
    expected = np.sqrt(30 ** 2 + (0.75 * sigma_le_dv) ** 2 + (0.25 * sigma_te_dv) ** 2
                       + 40 ** 2 / 12 + (0.25 * 60) ** 2 / 12 + found["discri_ps"][0] ** 2 + 3.0 ** 2)
    assert found["total_ps"][0] == pytest.approx(expected)


def test_quadrature_of_unequal_terms_in_both_orders():
    assert timing.quadrature(3.0, 4.0) == pytest.approx(5.0)
    assert timing.quadrature(4.0, 3.0) == pytest.approx(5.0)
    assert timing.rms([3.0, 4.0]) == pytest.approx(np.sqrt(12.5))


# cubic fit

def test_cubic_of_known_coefficients_and_its_slope():
    coefficients = (3.0, -0.4, 0.03, -0.0007)
    tot = np.linspace(3, 25, 300)
    toa = np.polynomial.Polynomial(coefficients)(tot)
    fit = timing.fit_cubic(tot, toa)
    print(f"fitted {fit.convert().coef}")
    assert fit.convert().coef == pytest.approx(coefficients, abs=1e-9)
    assert np.max(np.abs(timing.residual_ps(tot, toa, fit))) < 1e-6
    assert timing.local_b(fit, [10.0])[0] == pytest.approx(-0.4 + 2 * 0.03 * 10 - 3 * 0.0007 * 100)


# whole model on a family with known answers

def test_triangle_ladder_in_closed_form():
    edges_by_step, tables = triangle_model()
    result = timing.evaluate(edges_by_step, tables, landau.sample(), HIT_NS, 0.5, 0.2, extra_fc=(15.0,))
    rows = {row["charge_fc"]: row for row in result["rows"]}
    for charge in (6.0, 50.0, 60000.0):
        toa, tot = closed_form(charge)
        print(f"{charge:g} fC: TOA {rows[charge]['toa_ns']:.4f} ns against {toa:.4f}")
        assert rows[charge]["toa_ns"] == pytest.approx(toa, abs=1e-4)
        assert rows[charge]["tot_ns"] == pytest.approx(tot, abs=1e-4)

    # dT/dVTH at a ladder charge, leading edge later and trailing edge earlier
    per_mv = 1e3 / (GAIN_MV_PER_FC * 50.0)
    assert rows[50.0]["dtoa_dvth_ps_per_mv"] == pytest.approx(RISE_NS * per_mv, rel=1e-3)
    assert rows[50.0]["dtte_dvth_ps_per_mv"] == pytest.approx(-FALL_NS * per_mv, rel=1e-3)
    assert rows[50.0]["sigma_le_ps"] == pytest.approx(0.5 * RISE_NS * per_mv, rel=1e-3)
    assert rows[50.0]["sigma_te_ps"] == pytest.approx(0.5 * FALL_NS * per_mv, rel=1e-3)

    # TOA is linear in TOT here, so the fit leaves nothing and b is the ratio of the edges
    assert result["time_walk_residual_ps"] < 0.01
    assert rows[15.0]["b"] == pytest.approx(-RISE_NS / (RISE_NS + FALL_NS), abs=1e-6)
    toa, tot = closed_form(15.0)
    assert rows[15.0]["toa_ns"] == pytest.approx(toa, abs=2e-3)
    assert rows[15.0]["delay_le_ps"] == pytest.approx(LEAD_DELAY_PS)


def test_delay_moves_the_edges_and_not_the_slopes():
    print("400 ps more on each edge shifts TOA and TOT by exactly that")
    edges_by_step, tables = triangle_model()
    later_edges, later = triangle_model(LEAD_DELAY_PS + 400, TRAIL_DELAY_PS + 400)
    first = timing.evaluate(edges_by_step, tables, landau.sample(), HIT_NS, 0.5, 0.2)
    second = timing.evaluate(later_edges, later, landau.sample(), HIT_NS, 0.5, 0.2)
    assert second["toa_ns"] - first["toa_ns"] == pytest.approx(0.4, abs=1e-9)
    assert second["tot_ns"] == pytest.approx(first["tot_ns"], abs=1e-9)


def test_late_large_hits_raise_the_residual():
    print("the leading edge 300 ps late from 200 fC up")
    edges_by_step, tables = triangle_model()
    for edges_at in edges_by_step.values():
        edges_at["lead_ns"] = edges_at["lead_ns"] + np.where(edges_at["charge_fc"] >= 200, 0.3, 0.0)
    result = timing.evaluate(edges_by_step, tables, landau.sample(), HIT_NS, 0.5, 0.2)
    assert result["time_walk_residual_ps"] > 10


@pytest.mark.parametrize("outside", [5.0, 70000.0])
def test_charge_outside_the_templates_fails(outside):
    print(f"a sample that holds {outside:g} fC")
    edges_by_step, tables = triangle_model()
    sample = np.append(landau.sample(), outside)
    with pytest.raises(ModelError, match="outside the templates"):
        timing.evaluate(edges_by_step, tables, sample, HIT_NS, 0.5, 0.2)


def test_interpolation_between_charges_is_exact_at_nodes_and_fails_outside():
    values = np.log(np.array(ladder.LADDER_FC))
    assert at_charges(ladder.LADDER_FC, values, ladder.LADDER_FC) == pytest.approx(values)
    with pytest.raises(ModelError, match="outside"):
        at_charges(ladder.LADDER_FC, values, [5.9])


# delay table

def linear_family(step_mv=STEP_MV):
    time = np.linspace(0, 1, 101)
    return PulseFamily(time, time, step_mv)


def test_family_member_of_a_slope_and_overdrive():
    print("a unit ramp family: 10 mV high at 20 mV/ns is stretched by 0.5")
    amplitude, scale = linear_family().scale(20.0, 5.0)
    assert amplitude == pytest.approx(10.0)
    assert scale == pytest.approx(0.5)


def test_delay_table_reads_its_grid_and_both_edges():
    overdrive = grid(1, 1000, 6)
    scale = grid(0.5, 2, 5)
    fall = grid(1, 100, 5)
    lead = 500 + 10 * np.log(overdrive)[:, None] + 0 * scale[None, :]
    trail = 900 + 20 * np.log(fall)[None, :] + 0 * overdrive[:, None]
    table = DelayTable(overdrive, scale, fall, lead, trail, linear_family())
    assert table.lead(10.0, 5.0) == pytest.approx(500 + 10 * np.log(5.0), abs=0.05)
    assert table.trail(-10.0, 5.0) == pytest.approx(900 + 20 * np.log(10.0), abs=0.05)


@pytest.mark.parametrize("case", ["overdrive", "falling slope"])
def test_delay_outside_the_table_fails(case):
    table = DelayTable(grid(1, 100, 5), grid(0.5, 2, 4), grid(1, 100, 4),
                       np.full((5, 4), 500.0), np.full((5, 4), 900.0), linear_family())
    with pytest.raises(ModelError, match=case):
        if case == "overdrive":
            table.lead(10.0, 1000.0)
        else:
            table.trail(-1000.0, 5.0)


def test_delay_table_with_a_gap_fails():
    lead = np.full((5, 4), 500.0)
    lead[2, 1] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        DelayTable(grid(1, 100, 5), grid(0.5, 2, 4), grid(1, 100, 4), lead,
                   np.full((5, 4), 900.0), linear_family())


def test_pulse_shape_starts_at_its_foot():
    time, fol = triangle(50.0)
    shape_time, height = pulse_shape(time, fol, REST_MV, HIT_NS)
    assert height[0] == 0.0 and height[-1] == pytest.approx(1.0)
    assert shape_time[0] == pytest.approx(0.0, abs=0.006)
    assert shape_time[-1] == pytest.approx(RISE_NS, abs=0.006)
    assert np.all(np.diff(height) > 0)
