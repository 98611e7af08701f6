"""Charge ladder of the full chain and its time-walk residual"""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import rawfile, waveform
from .waveform import MeasureError

TEMPLATE = Path("benches/ladder.sp")
DECK = "ladder.sp"
LOG = "ladder.log"
TABLE = "ladder.csv"

# levels above the leaf cells, included when the netlist does not define them
LEVELS = (("core", Path("circuits/core.spice")), ("frontend", Path("circuits/frontend.spice")))
SETTINGS = (("rf", 2), ("ib", 0), ("hys", 1))

HIT_TIME = 10e-9
MAX_STEP = 10e-12
# 15 fC with VTH one step either side of the threshold, for dTOA/dVTH
STEP_FC = 15.0
STEP_MV = 1.0
STEP_SIDES = ("below", "above")
STEP_MAX_STEP = 5e-12
# The step runs need only the leading edge and a clean recovery, so they stop 30 ns after the hit.
STEP_RECORD_END = 40e-9
REFERENCE_FC = 50.0
IDLE = (2e-9, HIT_TIME - 0.5e-9)
QUIET = 10e-9

SAVED = ("v(xfe.fol)", "v(out)", "i(v.xvdda.vsource)", "i(v.xvddd.vsource)")
SUPPLY_CURRENTS = SAVED[2:]

NGSPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
# A gmin stepping that fails and is followed by one that completes is no error,
# so "failed" counts only as a failed measure's own line.
NGSPICE_TROUBLE = re.compile(r"^\s*error\b|\berror:|^\s*meas\b.*\bfailed|aborted"
                             r"|timestep too small|iteration limit|interrupted|no such vector",
                             re.IGNORECASE | re.MULTILINE)


class LadderError(Exception):
    """A ladder run that cannot be measured, or a sample that it does not cover."""


def ladder_charges():
    """About 20 charges in fC, log-spaced from 6 fC to 60 pC, with 50 fC as a node.

    Four equal log steps lie below 50 fC and fifteen above, rounded to three
    digits, so 15 fC falls between nodes (10.2 and 17.3 fC).
    """
    below = np.geomspace(6, REFERENCE_FC, 5)
    above = np.geomspace(REFERENCE_FC, 60000, 16)[1:]
    return tuple(float(f"{charge:.3g}") for charge in np.concatenate((below, above)))


LADDER_FC = ladder_charges()


def label(charge_fc):
    return f"{charge_fc:g}".replace(".", "p")


def raw_name(charge_fc):
    return f"ladder_{label(charge_fc)}fc.raw"


def record_end(charge_fc):
    """End of a hit's transient, to 0.1 ns: 50 ns after the hit at 6 fC, 130 ns at 60 pC."""
    return round((HIT_TIME + 50e-9 + 20e-9 * np.log10(charge_fc / 6)) * 1e10) / 1e10


# deck

def levels_to_include(netlist_text, root):
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                                   re.IGNORECASE | re.MULTILINE)}
    return [root / path for name, path in LEVELS if name not in defined]


def step_raw_name(side):
    return f"ladder_{label(STEP_FC)}fc_{side}.raw"


def hit_commands(charge_fc, raw=None, max_step=MAX_STEP, end=None):
    """Control lines of one hit: triangle of 500 ps rise and 1 ns fall out of IN."""
    peak = charge_fc * 1e-15 / 0.75e-9
    start = HIT_TIME
    source = f"[ 0 0 {start:.4g} 0 {start + 0.5e-9:.4g} {peak:.6e} {start + 1.5e-9:.4g} 0 ]"
    return "\n".join((
        f"* {charge_fc:g} fC",
        f"alter @i.xsensor.isignal[pwl] = {source}",
        f"tran {max_step:.3g} {end or record_end(charge_fc):.6g}",
        f"write {raw or raw_name(charge_fc)} {' '.join(SAVED)}",
        "destroy all",
    ))


def step_commands(side):
    """The 15 fC hit with VTH one step below or above the threshold, on a finer time step."""
    return "\n".join((f"* threshold {STEP_MV:g} mV {side}",
                      f"alter v.xvth.vlevel dc = $vth_{side}",
                      hit_commands(STEP_FC, step_raw_name(side), STEP_MAX_STEP, STEP_RECORD_END)))


def settings():
    return {name: int(float(os.environ.get(f"SIGNOFF_{name.upper()}", default)))
            for name, default in SETTINGS}


def deck_text(template, root, header, netlist, charges, codes):
    netlist_text = Path(netlist).read_text()
    fields = {
        "@HEADER@": str(header),
        "@NETLIST@": str(netlist),
        "@LEVELS@": "\n".join(f".include {path}" for path in levels_to_include(netlist_text, root)),
        "@ROOT@": str(root),
        "@RF@": str(codes["rf"]),
        "@IB@": str(codes["ib"]),
        "@HYS@": str(codes["hys"]),
        "@HITS@": "\n\n".join(hit_commands(charge) for charge in charges),
        "@STEP@": f"{STEP_MV:g}m",
        "@STEPS@": "\n\n".join(step_commands(side) for side in STEP_SIDES),
    }
    text = template
    for field, value in fields.items():
        text = text.replace(field, value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise LadderError(f"the deck template has fields that were not filled in: {left}")
    return text


def run_ngspice(folder, deck, log, trouble_pattern=NGSPICE_TROUBLE):
    """Run one deck in batch mode; any error or failed measure fails the run.

    A bench whose deck stops and resumes its transient passes a pattern of
    its own, because ngspice then reports each stop as an interruption.
    """
    (folder / ".spiceinit").write_text(NGSPICE_INIT)
    with open(folder / log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    trouble = trouble_pattern.search(text)
    if result.returncode != 0 or trouble:
        where = trouble.group(0) if trouble else f"exit status {result.returncode}"
        raise LadderError(f"ngspice failed on {deck} ({where}); see {folder / log}")
    return text


def printed(text, name):
    """A figure that ngspice echoed as 'name = number'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LadderError(f"the ngspice log holds {len(found)} lines for {name}")
    try:
        return float(found[0])
    except ValueError:
        raise LadderError(f"{name} is not a number: {found[0]!r}") from None


# edges

def single_firing(time, out, level, hit_time, quiet=QUIET):
    """Firings of one hit and, when it fired exactly once, its leading and trailing edge.

    OUT must start low, rise only after the hit, fall again and stay low
    for at least quiet before the record ends.
    """
    found = waveform.pulses(time, out, level, time[0], time[-1])
    count = len(found) + (1 if out[0] >= level else 0)
    if count != 1:
        return count, None
    lead, trail = found[0]
    if lead < hit_time or trail is None or trail > time[-1] - quiet:
        return count, None
    return count, (lead, trail)


def idle_current_ma(plot, start, stop):
    time = plot["time"]
    return -sum(waveform.average(time, plot[name], start, stop) for name in SUPPLY_CURRENTS) * 1e3


def measure_ladder(folder, charges, level):
    """TOA and TOT in ns and the firing count of each hit, from its raw file."""
    hits = []
    for charge in charges:
        plot = rawfile.plot_named(folder / raw_name(charge), "transient")
        time = plot["time"]
        if time[-1] < record_end(charge) - 1e-12:
            raise MeasureError(f"{raw_name(charge)} ends at {time[-1]:.4g} s, before its "
                               f"{record_end(charge):.4g} s")
        count, edges = single_firing(time, plot["v(out)"], level, HIT_TIME)
        toa, tot = ((edges[0] - HIT_TIME) * 1e9, (edges[1] - edges[0]) * 1e9) if edges else (None, None)
        hits.append({"charge_fc": charge, "firings": count, "toa_ns": toa, "tot_ns": tot})
    return hits


def measure_steps(folder, level):
    """TOA in ns of the 15 fC hit with VTH below and above the threshold."""
    toa = {}
    for side in STEP_SIDES:
        plot = rawfile.plot_named(folder / step_raw_name(side), "transient")
        if plot["time"][-1] < STEP_RECORD_END - 1e-12:
            raise MeasureError(f"{step_raw_name(side)} ends at {plot['time'][-1]:.4g} s, before "
                               f"{STEP_RECORD_END:.4g} s")
        count, edges = single_firing(plot["time"], plot["v(out)"], level, HIT_TIME)
        if edges is None:
            raise LadderError(f"the {STEP_FC:g} fC hit with VTH {side} the threshold fired "
                              f"{count} times or did not recover")
        toa[side] = (edges[0] - HIT_TIME) * 1e9
    return toa


def write_table(path, hits):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["charge_fc", "raw", "firings", "toa_ns", "tot_ns"])
        for hit in hits:
            writer.writerow([hit["charge_fc"], raw_name(hit["charge_fc"]), hit["firings"],
                             hit["toa_ns"], hit["tot_ns"]])


# residual

def interpolate(ladder_fc, values, sample_fc):
    """Values at the sample's charges, monotone cubic (PCHIP) in log charge."""
    ladder_fc = np.asarray(ladder_fc, dtype=float)
    sample_fc = np.asarray(sample_fc, dtype=float)
    outside = (sample_fc < ladder_fc[0]) | (sample_fc > ladder_fc[-1])
    if outside.any():
        raise LadderError(f"{outside.sum()} sample charges lie outside the ladder "
                          f"({ladder_fc[0]:g} to {ladder_fc[-1]:g} fC), from "
                          f"{sample_fc[outside].min():g} to {sample_fc[outside].max():g} fC")
    return PchipInterpolator(np.log(ladder_fc), values)(np.log(sample_fc))


def fit_cubic(tot, toa):
    """Least-squares cubic of TOA on TOT."""
    return np.polynomial.Polynomial.fit(tot, toa, 3)


def residual_rms(tot, toa, fit):
    return float(np.sqrt(np.mean((np.asarray(toa) - fit(np.asarray(tot))) ** 2)))


def transistor_residual_ps(ladder_fc, toa_ns, tot_ns, sample_fc):
    """Rms residual in ps of the cubic TOA-on-TOT fit over the sample."""
    toa = interpolate(ladder_fc, toa_ns, sample_fc)
    tot = interpolate(ladder_fc, tot_ns, sample_fc)
    return residual_rms(tot, toa, fit_cubic(tot, toa)) * 1e3


def late_toa_ps(ladder_fc, toa_ns, reference_fc=REFERENCE_FC):
    """Largest TOA at or above the reference charge, less the reference's own TOA."""
    ladder_fc = np.asarray(ladder_fc, dtype=float)
    toa_ns = np.asarray(toa_ns, dtype=float)
    at_reference = np.flatnonzero(ladder_fc == reference_fc)
    if at_reference.size != 1:
        raise LadderError(f"the ladder has no node at {reference_fc:g} fC")
    return float(toa_ns[ladder_fc >= reference_fc].max() - toa_ns[at_reference[0]]) * 1e3


# bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LadderError(f"{name} is not set")
    return value


def simulate(folder, root, charges):
    """Write and run the ladder deck; return the ngspice log."""
    template = (root / TEMPLATE).read_text()
    text = deck_text(template, root, environment("SIGNOFF_HEADER"),
                     environment("SIGNOFF_NETLIST"), charges, settings())
    (folder / DECK).write_text(text)
    print(f"running {len(charges)} hits from {charges[0]:g} to {charges[-1]:g} fC in {folder}",
          file=sys.stderr)
    return run_ngspice(folder, DECK, LOG)


def figures_of(hits, log, idd_ma, sample_fc):
    """Every figure of the bench, and the reasons it must fail, if any."""
    figures = {name: printed(log, name) for name in ("baseline_v", "hysteresis_mv", "threshold_v")}
    figures["idd_ma"] = idd_ma
    problems = []
    for hit in hits:
        name = label(hit["charge_fc"])
        figures[f"firings_{name}fc"] = hit["firings"]
        if hit["toa_ns"] is None:
            problems.append(f"the {hit['charge_fc']:g} fC hit fired {hit['firings']} times "
                            f"or did not recover")
            continue
        figures[f"toa_{name}fc_ns"] = hit["toa_ns"]
        figures[f"tot_{name}fc_ns"] = hit["tot_ns"]
    figures["ladder_fires_ok"] = 0 if problems else 1
    figures["sample_size"] = sample_fc.size
    figures["sample_largest_fc"] = float(sample_fc.max())

    charges = [hit["charge_fc"] for hit in hits]
    if sample_fc.min() < charges[0] or sample_fc.max() > charges[-1]:
        problems.append(f"sample charges from {sample_fc.min():g} to {sample_fc.max():g} fC "
                        f"lie outside the ladder ({charges[0]:g} to {charges[-1]:g} fC)")
    elif not problems:
        toa = [hit["toa_ns"] for hit in hits]
        tot = [hit["tot_ns"] for hit in hits]
        figures["toa_late_ps"] = late_toa_ps(charges, toa)
        figures["transistor_residual_ps"] = transistor_residual_ps(charges, toa, tot, sample_fc)
    return figures, problems
