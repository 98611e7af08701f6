"""Charge ladder of the full chain and its time-walk residual"""

import csv
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import rawfile, waveform
from .waveform import MeasureError

TEMPLATE = Path("benches/ladder.sp")
SCAN_TEMPLATE = Path("benches/ladder_scan.sp")
SCAN_DECK = "ladder_scan.sp"
SCAN_LOG = "ladder_scan.log"
TABLE = "ladder.csv"

# levels above the leaf cells, included when the netlist does not define them
LEVELS = (("core", Path("circuits/core.spice")), ("frontend", Path("circuits/frontend.spice")))
SETTINGS = (("rf", 2), ("ib", 0), ("hys", 1))

# ngspice processes that share the hits and the delay runs, whatever the machine
PROCESSES = 3

# The record before the hit is the operating point, flat to a nanovolt, so
# 2 ns of it is enough for the idle current and FOL's rest level.
HIT_TIME = 2e-9
# Every hit keeps its 10 ps step. Larger or adaptive steps moved TOA or TOT by
# 0.9 to 73 ps, and the adaptive step that came closest took twice the time
# points (doc/attempts/model_bench_time.rst).
MAX_STEP = 10e-12
# A hit ends 15 ns after OUT falls. FOL's rebound after a hit peaks 6 to 10 ns
# after the fall, at least 4.3 mV under the threshold, and a second firing
# would start before that peak, so 15 ns sees it with 5 ns to spare.
TAIL = 15e-9
# A hit that has not fired and fallen by then stops there and fails.
BOUND = HIT_TIME + 100e-9
# 15 fC with VTH one step either side of the threshold, for dTOA/dVTH
STEP_FC = 15.0
STEP_MV = 1.0
STEP_SIDES = ("below", "above")
STEP_MAX_STEP = 5e-12
REFERENCE_FC = 50.0
IDLE = (0.5e-9, HIT_TIME - 0.5e-9)
QUIET = 10e-9

SAVED = ("v(xfe.fol)", "v(out)", "i(v.xvdda.vsource)", "i(v.xvddd.vsource)")
SUPPLY_CURRENTS = SAVED[2:]
SCAN_FIGURES = ("baseline_v", "hysteresis_mv", "threshold_v")

NGSPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
# A gmin stepping that fails and is followed by one that completes is no error,
# so "failed" counts only as a failed measure's own line.
NGSPICE_TROUBLE = re.compile(r"^\s*error\b|\berror:|^\s*meas\b.*\bfailed|aborted"
                             r"|timestep too small|iteration limit|interrupted|no such vector",
                             re.IGNORECASE | re.MULTILINE)
# A transient that stops and resumes (each ladder hit at its edges, the dac
# bench at each code) is reported as interrupted at every stop. The first stop
# of each hit is also reported as "Too many iterations without convergence", the
# message left by the operating point's dynamic gmin stepping, so neither
# counts; a record cut short fails instead.
STOPPED_TROUBLE = re.compile(r"^\s*error\b|\berror:|^\s*meas\b.*\bfailed|aborted"
                             r"|timestep too small|iteration limit|no such vector|no such variable",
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


def step_raw_name(side):
    return f"ladder_{label(STEP_FC)}fc_{side}.raw"


def hit_cost(charge_fc, max_step=MAX_STEP):
    """Expected time points of one hit, to weigh the groups.

    OUT falls about 5 ns after the hit at 6 fC and 3.5 ns later for each
    decade of charge, and the record runs on for TAIL.
    """
    fall = HIT_TIME + 5e-9 + 3.5e-9 * np.log10(charge_fc / LADDER_FC[0])
    return (fall + TAIL) / max_step


# deck

def levels_to_include(netlist_text, root):
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                                   re.IGNORECASE | re.MULTILINE)}
    return [root / path for name, path in LEVELS if name not in defined]


def planned_runs(levels, charges=LADDER_FC):
    """Every hit of the ladder and the two threshold steps, with its VTH and expected cost.

    levels holds the scan's threshold and the two steps as the scan printed
    them, so every group uses exactly those values.
    """
    runs = [{"title": f"{charge:g} fC", "charge_fc": charge, "raw": raw_name(charge),
             "vth": levels["threshold_v"], "max_step": MAX_STEP} for charge in charges]
    runs += [{"title": f"{STEP_FC:g} fC, threshold {STEP_MV:g} mV {side}", "charge_fc": STEP_FC,
              "raw": step_raw_name(side), "vth": levels[f"vth_{side}"], "max_step": STEP_MAX_STEP}
             for side in STEP_SIDES]
    for run in runs:
        run["cost"] = hit_cost(run["charge_fc"], run["max_step"])
    return runs


def hit_commands(run):
    """Control lines of one hit: triangle of 500 ps rise and 1 ns fall out of IN.

    The transient stops as OUT rises and as it falls, then runs on for TAIL.
    Each stop is deleted once met, since a stop that holds would end every
    later step at once.
    """
    peak = run["charge_fc"] * 1e-15 / 0.75e-9
    start = HIT_TIME
    source = f"[ 0 0 {start:.4g} 0 {start + 0.5e-9:.4g} {peak:.6e} {start + 1.5e-9:.4g} 0 ]"
    save = f"save {' '.join(SAVED)}"
    return "\n".join((
        f"* {run['title']}",
        f"alter v.xvth.vlevel dc = {run['vth']}",
        f"alter @i.xsensor.isignal[pwl] = {source}",
        save,
        "stop when v(out) > $mid",
        f"tran {run['max_step']:.3g} {BOUND:.6g} 0 {run['max_step']:.3g}",
        "delete all",
        save,
        "stop when v(out) < $mid",
        "resume",
        "delete all",
        save,
        f"let tail_end = time[length(time) - 1] + {TAIL:.6g}",
        'set tail_end = "$&tail_end"',
        "stop when time > $tail_end",
        "resume",
        f"write {run['raw']} {' '.join(SAVED)}",
        "delete all",
        "destroy all",
    ))


def settings():
    return {name: int(float(os.environ.get(f"SIGNOFF_{name.upper()}", default)))
            for name, default in SETTINGS}


def deck_text(template, root, header, netlist, codes, runs=()):
    netlist_text = Path(netlist).read_text()
    fields = {
        "@HEADER@": str(header),
        "@NETLIST@": str(netlist),
        "@LEVELS@": "\n".join(f".include {path}" for path in levels_to_include(netlist_text, root)),
        "@ROOT@": str(root),
        "@RF@": str(codes["rf"]),
        "@IB@": str(codes["ib"]),
        "@HYS@": str(codes["hys"]),
        "@STEP@": f"{STEP_MV:g}m",
        "@HITS@": "\n\n".join(hit_commands(run) for run in runs),
    }
    text = template
    for field, value in fields.items():
        text = text.replace(field, value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise LadderError(f"the deck template has fields that were not filled in: {left}")
    return text


# ngspice

def write_init(folder):
    """Write the folder's .spiceinit, unless it already holds exactly that."""
    path = Path(folder) / ".spiceinit"
    if not path.is_file() or path.read_text() != NGSPICE_INIT:
        path.write_text(NGSPICE_INIT)


def run_deck(folder, deck, log, trouble_pattern=NGSPICE_TROUBLE):
    """Run one deck in batch mode; return its log and the CPU seconds that ngspice took.

    Any error or failed measure fails the run.
    """
    with open(Path(folder) / log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (Path(folder) / log).read_text(errors="replace")
    trouble = trouble_pattern.search(text)
    if process.returncode != 0 or trouble:
        where = trouble.group(0) if trouble else f"exit status {process.returncode}"
        raise LadderError(f"ngspice failed on {deck} ({where}); see {Path(folder) / log}")
    return text, usage.ru_utime + usage.ru_stime


def run_ngspice(folder, deck, log, trouble_pattern=NGSPICE_TROUBLE):
    """Run one deck in batch mode; any error or failed measure fails the run.

    A bench whose deck stops and resumes its transient passes a pattern of
    its own, because ngspice then reports each stop as an interruption.
    """
    write_init(folder)
    return run_deck(folder, deck, log, trouble_pattern)[0]


def run_parallel(folder, decks, trouble_pattern=NGSPICE_TROUBLE, processes=PROCESSES):
    """Run (deck, log) pairs side by side, at most processes at once.

    Returns the log and CPU seconds of each deck, in the order given. Every
    deck runs to its end before a failure is raised.
    """
    write_init(folder)
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(run_deck, folder, deck, log, trouble_pattern) for deck, log in decks]
        wait(futures)
    return [future.result() for future in futures]


def share(costs, count=PROCESSES):
    """Indices of costs split into at most count groups of near-equal total cost.

    The largest cost goes first, each to the group with the least so far;
    ties go to the lower index, so the split depends on the costs alone.
    """
    if count < 1:
        raise ValueError("at least one group is needed")
    order = sorted(range(len(costs)), key=lambda index: (-costs[index], index))
    groups = [[] for _ in range(count)]
    totals = [0.0] * count
    for index in order:
        lightest = min(range(count), key=lambda group: (totals[group], group))
        groups[lightest].append(index)
        totals[lightest] += costs[index]
    return [sorted(group) for group in groups if group]


def printed(text, name):
    """A figure that ngspice echoed as 'name = number'."""
    return float(printed_text(text, name))


def printed_text(text, name):
    """The text of a figure that ngspice echoed as 'name = number', checked to be a number."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LadderError(f"the ngspice log holds {len(found)} lines for {name}")
    try:
        float(found[0])
    except ValueError:
        raise LadderError(f"{name} is not a number: {found[0]!r}") from None
    return found[0]


def scan_levels(log):
    """Threshold and the two step thresholds as the scan printed them."""
    return {name: printed_text(log, name) for name in ("threshold_v", "vth_below", "vth_above")}


# edges

def single_firing(time, out, level, hit_time, quiet=QUIET):
    """Firings of one hit and, when it fired exactly once, its leading and trailing edge.

    OUT must start low, rise only after the hit, fall again and stay low
    for at least quiet before the record ends.
    """
    found = waveform.pulses(time, out, level, time[0], time[-1])
    count = len(found) + (1 if out[0] >= level else 0)
    if count != 1 or not found:
        return count, None
    lead, trail = found[0]
    if lead < hit_time or trail is None or trail > time[-1] - quiet:
        return count, None
    return count, (lead, trail)


def record_needed(time, out, level):
    """Time in s to which a hit's record must run: TAIL after OUT first falls, else the bound."""
    falls = waveform.crossings(time, out, level, "fall")
    return min(falls[0] + TAIL, BOUND) if falls.size else BOUND


def read_hit(folder, raw, level):
    """Time and OUT of one hit, checked to run as far as its stops allow."""
    plot = rawfile.plot_named(Path(folder) / raw, "transient")
    time, out = plot["time"], plot["v(out)"]
    needed = record_needed(time, out, level)
    if time[-1] < needed - 1e-12:
        raise MeasureError(f"{raw} ends at {time[-1]:.4g} s, before its {needed:.4g} s")
    return time, out


def idle_current_ma(plot, start, stop):
    time = plot["time"]
    return -sum(waveform.average(time, plot[name], start, stop) for name in SUPPLY_CURRENTS) * 1e3


def measure_ladder(folder, charges, level):
    """TOA and TOT in ns and the firing count of each hit, from its raw file."""
    hits = []
    for charge in charges:
        time, out = read_hit(folder, raw_name(charge), level)
        count, edges = single_firing(time, out, level, HIT_TIME)
        toa, tot = ((edges[0] - HIT_TIME) * 1e9, (edges[1] - edges[0]) * 1e9) if edges else (None, None)
        hits.append({"charge_fc": charge, "firings": count, "toa_ns": toa, "tot_ns": tot})
    return hits


def measure_steps(folder, level):
    """TOA in ns of the 15 fC hit with VTH below and above the threshold."""
    toa = {}
    for side in STEP_SIDES:
        time, out = read_hit(folder, step_raw_name(side), level)
        count, edges = single_firing(time, out, level, HIT_TIME)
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


def tot_steps(tot_ns):
    """1 when TOT rises from each ladder charge to the next, else 0, and the smallest step in ns.

    A step is the next charge's TOT less this one's, so it is negative where TOT falls.
    """
    tot = np.asarray(tot_ns, dtype=float)
    if tot.ndim != 1 or tot.size < 2:
        raise LadderError(f"TOT steps need at least two charges, not {tot.size}")
    if not np.all(np.isfinite(tot)):
        raise LadderError("a TOT of the ladder is not a number")
    steps = np.diff(tot)
    return int(np.all(steps > 0)), float(steps.min())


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


def write_scan(folder, root):
    """Write the threshold scan's deck; return its deck and log names."""
    template = (root / SCAN_TEMPLATE).read_text()
    text = deck_text(template, root, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                     settings())
    (Path(folder) / SCAN_DECK).write_text(text)
    return SCAN_DECK, SCAN_LOG


def write_groups(folder, root, runs, groups):
    """Write one deck for each group of runs; return their deck and log names."""
    template = (root / TEMPLATE).read_text()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    decks = []
    for number, group in enumerate(groups, 1):
        deck = f"ladder_group{number}.sp"
        text = deck_text(template, root, header, netlist, settings(), [runs[index] for index in group])
        (Path(folder) / deck).write_text(text)
        decks.append((deck, deck.replace(".sp", ".log")))
    return decks


def figures_of(hits, log, idd_ma, sample_fc):
    """Every figure of the bench, and the reasons it must fail, if any.

    log is the threshold scan's.
    """
    figures = {name: printed(log, name) for name in SCAN_FIGURES}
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
        figures["tot_rises_ok"], figures["tot_step_min_ns"] = tot_steps(tot)
    return figures, problems
