"""Time resolution of the front end from its templates and delay table"""

import numpy as np

from .templates import FEATURES, ModelError, at_charges

SIGMA_LANDAU_PS = 30.0
TOA_BIN_PS = 40.0
TOT_BIN_PS = 60.0

# threshold steps, in mV, at which the templates are read for dT/dVTH
STEPS_MV = (-1.0, 0.0, 1.0)

TERMS = ("landau_ps", "le_term_ps", "te_term_ps", "toa_bin_ps", "tot_bin_ps", "discri_ps", "twr_ps")


# single terms

def jitter_ps(vn_mv, dt_dv_ps_per_mv):
    """Jitter estimate: vn over dV/dt at the threshold, written as vn times dT/dVTH.

    It is an estimate, because vn comes from .noise and ngspice's devices
    are silent in a transient.
    """
    return vn_mv * np.abs(dt_dv_ps_per_mv)


def quantization_ps(bin_ps):
    return bin_ps / np.sqrt(12)


def quadrature(*terms):
    return np.sqrt(sum(np.square(term) for term in terms))


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# edge times

def compose(edges, delay, charges_fc, hit_ns):
    """Noise-free TOA and TOT in ns of each charge, at one threshold.

    edges holds the ladder's template edges at that threshold (from
    templates.ladder_edges). Each edge is the template's crossing, taken
    between ladder charges, plus the discriminator's delay for that
    edge's slope and the pulse's overdrive.
    """
    at = {name: at_charges(edges["charge_fc"], edges[name], charges_fc) for name in FEATURES}
    delay_le_ps = delay.lead(at["lead_slope"], at["overdrive_mv"])
    delay_te_ps = delay.trail(at["trail_slope"], at["overdrive_mv"])
    t_le = at["lead_ns"] + delay_le_ps * 1e-3
    t_te = at["trail_ns"] + delay_te_ps * 1e-3
    return {"toa_ns": t_le - hit_ns, "tot_ns": t_te - t_le, "tte_ns": t_te - hit_ns,
            "delay_le_ps": delay_le_ps, "delay_te_ps": delay_te_ps}


def threshold_slopes(below, above, step_mv):
    """dTOA/dVTH and dTTE/dVTH in ps/mV from edges at VTH - step and VTH + step."""
    toa = (above["toa_ns"] - below["toa_ns"]) * 1e3 / (2 * step_mv)
    tte = (above["tte_ns"] - below["tte_ns"]) * 1e3 / (2 * step_mv)
    return toa, tte


# time-walk correction

def fit_cubic(tot_ns, toa_ns):
    """TOA = a + b TOT + c TOT^2 + d TOT^3, least squares."""
    return np.polynomial.Polynomial.fit(tot_ns, toa_ns, 3)


def residual_ps(tot_ns, toa_ns, fit):
    return (np.asarray(toa_ns) - fit(np.asarray(tot_ns))) * 1e3


def local_b(fit, tot_ns):
    """The fit's slope dTOA/dTOT at each TOT."""
    return fit.deriv()(np.asarray(tot_ns))


# terms of the resolution

def terms(b, dtoa_dv, dtte_dv, vn_fol_mv, vn_disc_mv, twr_ps):
    """Every term of the time resolution in ps, and their quadrature sum.

    sigma_t^2 = sigma_Landau^2 + (1+b)^2 sigma_LE^2 + b^2 sigma_TE^2
              + sigma_TOA^2 + b^2 sigma_TOT^2 + sigma_Discri^2 + sigma_TWR^2

    sigma_LE and sigma_TE take the noise at FOL. The discriminator's own
    noise, referred to its input, moves both edges, so its term carries the
    same (1+b) and b weights as the two edges.
    """
    b = np.asarray(b, dtype=float)
    sigma_le = jitter_ps(vn_fol_mv, dtoa_dv)
    sigma_te = jitter_ps(vn_fol_mv, dtte_dv)
    values = {
        "sigma_le_ps": sigma_le,
        "sigma_te_ps": sigma_te,
        "landau_ps": np.full(b.shape, SIGMA_LANDAU_PS),
        "le_term_ps": np.abs(1 + b) * sigma_le,
        "te_term_ps": np.abs(b) * sigma_te,
        "toa_bin_ps": np.full(b.shape, quantization_ps(TOA_BIN_PS)),
        "tot_bin_ps": np.abs(b) * quantization_ps(TOT_BIN_PS),
        "discri_ps": quadrature((1 + b) * jitter_ps(vn_disc_mv, dtoa_dv), b * jitter_ps(vn_disc_mv, dtte_dv)),
        "twr_ps": np.full(b.shape, twr_ps),
    }
    values["total_ps"] = quadrature(*(values[name] for name in TERMS))
    return values


# whole model

def evaluate(edges_by_step, delay_by_step, sample_fc, hit_ns, vn_fol_mv, vn_disc_mv, extra_fc=()):
    """The model over the Landau sample, and its figures at the ladder charges and extra_fc.

    edges_by_step and delay_by_step map each threshold step of STEPS_MV to
    the ladder's template edges and the discriminator's delay table at that
    threshold. Returns the sample's arrays, the fit, the residual and one
    row a charge.
    """
    sample_fc = np.asarray(sample_fc, dtype=float)
    if sample_fc.size < 4:
        raise ModelError("the sample needs at least four charges for a cubic fit")
    step = STEPS_MV[-1]
    centre = edges_by_step[0.0]
    points_fc = np.concatenate((centre["charge_fc"], np.asarray(extra_fc, dtype=float)))

    def model_at(charges):
        times = {k: compose(edges_by_step[k], delay_by_step[k], charges, hit_ns) for k in STEPS_MV}
        dtoa_dv, dtte_dv = threshold_slopes(times[-step], times[step], step)
        return times[0.0], dtoa_dv, dtte_dv

    # fit the noise-free, unquantized times of the sample
    times, dtoa_dv, dtte_dv = model_at(sample_fc)
    fit = fit_cubic(times["tot_ns"], times["toa_ns"])
    twr_ps = rms(residual_ps(times["tot_ns"], times["toa_ns"], fit))
    b = local_b(fit, times["tot_ns"])
    sample_terms = terms(b, dtoa_dv, dtte_dv, vn_fol_mv, vn_disc_mv, twr_ps)

    # the same terms at the ladder charges and the extra charges
    point_times, point_dtoa, point_dtte = model_at(points_fc)
    point_b = local_b(fit, point_times["tot_ns"])
    point_terms = terms(point_b, point_dtoa, point_dtte, vn_fol_mv, vn_disc_mv, twr_ps)
    rows = []
    for index, charge in enumerate(points_fc):
        row = {"charge_fc": float(charge), "toa_ns": point_times["toa_ns"][index],
               "tot_ns": point_times["tot_ns"][index], "b": point_b[index],
               "delay_le_ps": point_times["delay_le_ps"][index],
               "delay_te_ps": point_times["delay_te_ps"][index],
               "dtoa_dvth_ps_per_mv": point_dtoa[index], "dtte_dvth_ps_per_mv": point_dtte[index]}
        row.update({name: float(values[index]) for name, values in point_terms.items()})
        rows.append(row)

    return {"charge_fc": sample_fc, "toa_ns": times["toa_ns"], "tot_ns": times["tot_ns"], "b": b,
            "dtoa_dvth_ps_per_mv": dtoa_dv, "terms": sample_terms, "fit": fit,
            "time_walk_residual_ps": twr_ps, "rows": rows}
