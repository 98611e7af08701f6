"""Model bench: charge ladder, noise and discriminator runs, and the timing model"""

import csv
import sys
import time
from pathlib import Path

import numpy as np

from model import timing
from model.delay import PulseFamily
from model.templates import ModelError, ladder_edges, pulse_shape
from . import discriminator_delay, ladder, landau, posts, rawfile, waveform
from .ladder import LadderError
from .waveform import MeasureError

NOISE_TEMPLATE = Path("benches/model_noise.sp")
NOISE_DECK = "model_noise.sp"
NOISE_LOG = "model_noise.log"
NOISE_RAW = "model_noise.raw"
TERMS_TABLE = "model_terms.csv"

HIT_NS = ladder.HIT_TIME * 1e9
FOL = "v(xfe.fol)"
TERM_COLUMNS = ("charge_fc", "toa_ns", "tot_ns", "b", "sigma_le_ps", "sigma_te_ps", "le_term_ps",
                "te_term_ps", "toa_bin_ps", "tot_bin_ps", "discri_ps", "landau_ps", "twr_ps",
                "total_ps", "delay_le_ps", "delay_te_ps", "dtoa_dvth_ps_per_mv", "dtte_dvth_ps_per_mv")


def say(text):
    print(text, file=sys.stderr)


# noise

def write_noise(folder, root):
    """Write the noise deck; return its deck and log names."""
    template = (root / NOISE_TEMPLATE).read_text()
    text = ladder.deck_text(template, root, ladder.environment("SIGNOFF_HEADER"),
                            ladder.environment("SIGNOFF_NETLIST"), ladder.settings())
    (folder / NOISE_DECK).write_text(text)
    return NOISE_DECK, NOISE_LOG


def noise_mv(path):
    """Noise at FOL and the discriminator's own noise referred to FOL, both in mV rms."""
    spectra = [plot for plot in rawfile.read(path) if plot.name.lower().startswith("noise spectral")]
    if len(spectra) != 2:
        raise MeasureError(f"{path} must hold two noise spectra, not {len(spectra)}")
    fol, stage3 = spectra
    vn_fol = posts.band_integral(fol["frequency"].real, np.abs(fol["onoise_spectrum"]), posts.NOISE_BAND)
    vn_disc, _ = posts.discriminator_noise(fol, stage3)
    return vn_fol * 1e3, vn_disc * 1e3


# discriminator delay

def simulate_delay(folder, root, families, grids, rest_v):
    """Run the delay runs in groups of near-equal length, side by side."""
    planned = discriminator_delay.runs(families, grids, rest_v * 1e3)
    template = (root / discriminator_delay.TEMPLATE).read_text()
    header, netlist = ladder.environment("SIGNOFF_HEADER"), ladder.environment("SIGNOFF_NETLIST")
    groups = ladder.share([run["time_ns"][-1] for run in planned])
    decks = []
    for number, group in enumerate(groups, 1):
        deck, log = discriminator_delay.group_names(number)
        text = discriminator_delay.deck_text(template, root, header, netlist, ladder.settings()["hys"],
                                             rest_v, [planned[index] for index in group])
        (folder / deck).write_text(text)
        decks.append((deck, log))
    say(f"running {len(planned)} discriminator delay runs in {len(decks)} processes")
    for (deck, _), group, (_, cpu) in zip(decks, groups, ladder.run_parallel(folder, decks)):
        say(f"  {deck}: {len(group)} runs, {cpu:.1f} s CPU")
    return planned


# templates

def read_templates(folder, charges):
    """FOL of every ladder hit, time in ns and FOL in mV."""
    templates = {}
    for charge in charges:
        plot = rawfile.plot_named(folder / ladder.raw_name(charge), "transient")
        templates[charge] = (plot["time"] * 1e9, plot[FOL] * 1e3)
    return templates


def rest_mv(templates):
    time, fol = templates[min(templates)]
    return waveform.average(time, fol, *(edge * 1e9 for edge in ladder.IDLE))


# figures

def write_terms(path, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(TERM_COLUMNS)
        for row in sorted(rows, key=lambda row: row["charge_fc"]):
            writer.writerow([f"{row[name]:.6g}" for name in TERM_COLUMNS])


def model_figures(result, step_toa, vn_fol, vn_disc):
    """Figures of the model and its agreement with the transistor runs at 15 fC."""
    at_step = next(row for row in result["rows"] if row["charge_fc"] == ladder.STEP_FC)
    vn = float(np.hypot(vn_fol, vn_disc))
    transistor_dtoa = (step_toa["above"] - step_toa["below"]) * 1e3 / (2 * ladder.STEP_MV)
    transistor_le = timing.jitter_ps(vn, transistor_dtoa)
    model_le = timing.jitter_ps(vn, at_step["dtoa_dvth_ps_per_mv"])

    figures = {"vn_fol_mv": vn_fol, "vn_disc_mv": vn_disc, "vn_total_mv": vn,
               "time_walk_residual_ps": result["time_walk_residual_ps"],
               "dtoa_dvth_transistor_ps_per_mv": transistor_dtoa,
               "dtoa_dvth_model_ps_per_mv": at_step["dtoa_dvth_ps_per_mv"],
               "le_jitter_transistor_15fc_ps": transistor_le,
               "le_jitter_model_15fc_ps": model_le,
               "agreement_pct": 100 * abs(model_le - transistor_le) / transistor_le}

    # add every term at 15 fC, then the rms of each over the sample
    # The sample's total is the rms of sigma_t over the draws, which is also the
    # quadrature sum of the terms' own rms values.
    figures["b_15fc"] = at_step["b"]
    for name in ("toa_ns", "tot_ns", "delay_le_ps", "delay_te_ps", "sigma_le_ps", "sigma_te_ps",
                 *timing.TERMS, "total_ps"):
        stem, unit = name.rsplit("_", 1)
        figures[f"{stem}_15fc_{unit}"] = at_step[name]
    for name in (*timing.TERMS, "total_ps"):
        figures[f"{name.removesuffix('_ps')}_sample_rms_ps"] = timing.rms(result["terms"][name])
    figures["b_sample_mean"] = float(np.mean(result["b"]))
    return figures


def run_ladder(folder, root):
    """Scan the threshold beside the noise runs, then run the hits and steps in groups.

    Returns the scan's log.
    """
    say(f"scanning the threshold and running the noise analyses in {folder}")
    decks = [ladder.write_scan(folder, root), write_noise(folder, root)]
    (log, scan_cpu), (_, noise_cpu) = ladder.run_parallel(folder, decks)
    say(f"  threshold scan: {scan_cpu:.1f} s CPU; noise: {noise_cpu:.1f} s CPU")

    runs = ladder.planned_runs(ladder.scan_levels(log))
    groups = ladder.share([run["cost"] for run in runs])
    decks = ladder.write_groups(folder, root, runs, groups)
    say(f"running {len(runs)} hits from {ladder.LADDER_FC[0]:g} to {ladder.LADDER_FC[-1]:g} fC "
        f"and the threshold steps in {len(decks)} processes")
    for (deck, _), group, (_, cpu) in zip(decks, groups,
                                          ladder.run_parallel(folder, decks, ladder.STOPPED_TROUBLE)):
        say(f"  {deck}: {', '.join(runs[index]['title'] for index in group)}; {cpu:.1f} s CPU")
    return log


def main():
    root = Path.cwd()
    figures = {}
    try:
        folder = Path(ladder.environment("SIGNOFF_DIR"))
        level = float(ladder.environment("SIGNOFF_VDD")) / 2
        sample = landau.sample()

        # run the ladder on the full chain, the two threshold steps and the noise analyses
        log = run_ladder(folder, root)
        hits = ladder.measure_ladder(folder, ladder.LADDER_FC, level)
        ladder.write_table(folder / ladder.TABLE, hits)
        first = rawfile.plot_named(folder / ladder.raw_name(ladder.LADDER_FC[0]), "transient")
        figures, problems = ladder.figures_of(hits, log, ladder.idle_current_ma(first, *ladder.IDLE), sample)
        if problems:
            raise LadderError("; ".join(problems))
        step_toa = ladder.measure_steps(folder, level)
        vn_fol, vn_disc = noise_mv(folder / NOISE_RAW)

        # read the template edges at the threshold and one step either side
        templates = read_templates(folder, ladder.LADDER_FC)
        rest = rest_mv(templates)
        threshold = figures["threshold_v"] * 1e3
        edges_by_step = {step: ladder_edges(templates, threshold + step, HIT_NS) for step in timing.STEPS_MV}
        shape = pulse_shape(*templates[ladder.REFERENCE_FC], rest, HIT_NS)
        families = {step: PulseFamily(*shape, threshold + step - rest) for step in timing.STEPS_MV}

        # run the discriminator alone over the templates' slopes and overdrives, at each threshold
        grids = discriminator_delay.run_grid(families, edges_by_step)
        planned = simulate_delay(folder, root, families, grids, rest * 1e-3)
        tables = discriminator_delay.tables_from_runs(folder, families, grids, planned, level)
        discriminator_delay.write_tables(folder / discriminator_delay.TABLE, tables)

        # compose the model over the Landau sample
        say(f"model over {sample.size} charges up to {sample.max():.4g} fC")
        started = time.process_time()
        result = timing.evaluate(edges_by_step, tables, sample, HIT_NS, vn_fol, vn_disc,
                                 extra_fc=(ladder.STEP_FC,))
        write_terms(folder / TERMS_TABLE, result["rows"])
        figures.update(model_figures(result, step_toa, vn_fol, vn_disc))
        say(f"  model: {time.process_time() - started:.2f} s CPU; the bench's own Python: "
            f"{time.process_time():.1f} s CPU")
    except (LadderError, ModelError, rawfile.RawFileError, MeasureError, KeyError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
