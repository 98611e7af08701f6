"""Threshold DAC bench and its linearity model"""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import dac as dac_model

from . import ladder, posts, rawfile, waveform
from .waveform import MeasureError

CHAIN_TEMPLATE = Path("benches/dac.sp")
CODES_TEMPLATE = Path("benches/dac_codes.sp")
UNITS_TEMPLATE = Path("benches/dac_units.sp")
UNITS_DECKS = (("nominal", "dac_units_nominal.sp", ""),
               ("mismatch", "dac_units_mismatch.sp", ".param MC_MM_SWITCH=1"))
TRANSFER_TABLE = "dac_transfer.csv"
CODES_TABLE = "dac_codes.csv"

FULL_SCALE = 1023
READ_CODES = (0, 1, 2, 511, 512, 1021, 1022, 1023)
CARRY = (511, 512)
THRESHOLD_ABOVE = 5e-3
RISE_STEPS = 8
SAMPLED_UNITS = 32
STRINGS = 100
SEED = 20261223

# schedule of the one transient: the first code, ten scan codes, the rise to the
# threshold code, the tap current and its recovery, then the hits and two steps
SETTLE = 10e-6
PHASES = 1 + 10 + RISE_STEPS + 1 + 1
HITS_BASE = PHASES * SETTLE
HITS_RECORD = 60e-9
HITS_END = HITS_BASE + 100e-9
STEP_TIME = HITS_END + SETTLE
STEP_WINDOW = 30e-6
CARRY_START = STEP_TIME + STEP_WINDOW
CARRY_TIME = CARRY_START + SETTLE
CARRY_WINDOW = 10e-6
STOP = CARRY_TIME + CARRY_WINDOW
TIME_STEP = 1e-9
MAX_STEP = 100e-9
IDLE = (2e-9, posts.HITS[0][1] - 0.5e-9)
FRONT_END_CURRENTS = ("i(v.xvdda.vsource)", "i(v.xvddd.vsource)")
DAC_CURRENT = "i(v.xvdac.vsource)"
VREF = "v(xfe.vref)"

UNIT_CURRENT = 1e-3
END_CURRENT = 10e-6

SETTINGS = (("rf", 2), ("ib", 0), ("hys", 1))

# A gmin or source stepping that fails and is followed by one that completes is
# no error, and each stop of the transient is reported as an interruption.
NGSPICE_TROUBLE = ladder.STOPPED_TROUBLE


class DacError(Exception):
    """A DAC run that cannot be measured."""


# decks

def fill(template, fields):
    text = template
    for field, value in fields.items():
        text = text.replace(field, value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise DacError(f"the deck template has fields that were not filled in: {sorted(set(left))}")
    return text


def settings():
    return {name: int(float(os.environ.get(f"SIGNOFF_{name.upper()}", default)))
            for name, default in SETTINGS}


def bench_deck(template, root, header, netlist, codes, read_codes=()):
    netlist_text = Path(netlist).read_text()
    return fill(template, {
        "@HEADER@": str(header),
        "@NETLIST@": str(netlist),
        "@LEVELS@": "\n".join(f".include {path}" for path in ladder.levels_to_include(netlist_text, root)),
        "@ROOT@": str(root),
        "@RF@": str(codes["rf"]),
        "@IB@": str(codes["ib"]),
        "@HYS@": str(codes["hys"]),
        "@CODE@": str(codes.get("code", 0)),
        "@CODES@": " ".join(str(code) for code in read_codes),
        "@ABOVE@": f"{THRESHOLD_ABOVE:g}",
        "@RISE_STEPS@": str(RISE_STEPS),
        "@SETTLE@": f"{SETTLE:.6g}",
        "@TSTEP@": f"{TIME_STEP:.6g}",
        "@TMAX@": f"{MAX_STEP:.6g}",
        "@TSTOP@": f"{STOP:.9g}",
        "@HITS@": f"{HITS_BASE + posts.HITS[0][1]:.9g}",
        "@HITS_END@": f"{HITS_END:.9g}",
        "@STEP_TIME@": f"{STEP_TIME:.9g}",
        "@CARRY_START@": f"{CARRY_START:.9g}",
        "@CARRY_TIME@": f"{CARRY_TIME:.9g}",
    })



# string geometry, from the netlist that is simulated

def subckt_body(text, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise DacError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def resistor_sizes(body, prefix):
    """(w, l) of every res_high_po whose instance name starts with prefix."""
    sizes = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith(prefix.upper()):
            continue
        if not any(word.lower() == "sky130_fd_pr__res_high_po" for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            sizes.append((float(values["w"]), float(values["l"])))
        except (KeyError, ValueError):
            raise DacError(f"resistor without a numeric w and l: {line.strip()!r}") from None
    return sizes


def string_geometry(netlist_text):
    """Unit size, and the sizes of the divider's bottom and top devices."""
    level1 = resistor_sizes(subckt_body(netlist_text, "dac_level1"), "XR")
    top_level = subckt_body(netlist_text, "dac")
    bottom = resistor_sizes(top_level, "XRB")
    top = resistor_sizes(top_level, "XRT")
    if len(level1) != 2 or level1[0] != level1[1]:
        raise DacError(f"dac_level1 must hold two equal units, not {level1}")
    if not bottom or not top:
        raise DacError("the dac subcircuit has no bottom (XRB) or top (XRT) devices")
    return {"unit": level1[0], "bottom": bottom, "top": top}


def units_deck(template, header, mismatch, geometry):
    devices, prints = [], []
    for index in range(SAMPLED_UNITS):
        w, l = geometry["unit"]
        devices.append(f"XU{index} u{index} 0 0 sky130_fd_pr__res_high_po w={w:g} l={l:g}")
        devices.append(f"IU{index} 0 u{index} {UNIT_CURRENT:g}")
        prints.append(f"echo \"unit {index} = $&v(u{index})\"")
    for kind in ("bottom", "top"):
        for index, (w, l) in enumerate(geometry[kind]):
            devices.append(f"X{kind}{index} {kind}{index} 0 0 sky130_fd_pr__res_high_po w={w:g} l={l:g}")
            devices.append(f"I{kind}{index} 0 {kind}{index} {END_CURRENT:g}")
            prints.append(f"echo \"{kind} {index} = $&v({kind}{index})\"")
    return fill(template, {"@HEADER@": str(header), "@MISMATCH@": mismatch,
                           "@DEVICES@": "\n".join(devices), "@PRINTS@": "\n".join(prints)})


# ngspice logs

def number(text):
    try:
        value = float(text)
    except ValueError:
        raise DacError(f"not a number: {text!r}") from None
    if not np.isfinite(value):
        raise DacError(f"not a finite number: {text!r}")
    return value


def printed(text, name):
    """A value that the deck echoed once as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DacError(f"the ngspice log holds {len(found)} lines for {name}, not one")
    return number(found[0])


def readings(text, tag):
    """VREF, and OUT where printed, of every code from lines 'TAG code N vref = V [out = V]'.

    A code read twice must read the same both times.
    """
    found = {}
    pattern = rf"^{tag} (\d+) vref = (\S+)(?: out = (\S+)| vdac = \S+)?\s*$"
    for code_text, vref_text, out_text in re.findall(pattern, text, re.MULTILINE):
        code = int(code_text)
        if not 0 <= code <= FULL_SCALE:
            raise DacError(f"code {code} lies outside 0 to {FULL_SCALE}")
        value = (number(vref_text), number(out_text) if out_text else None)
        if code in found and abs(found[code][0] - value[0]) > 1e-6:
            raise DacError(f"code {code} read {found[code][0]:.6g} and {value[0]:.6g} V")
        found[code] = value
    return found


def unit_values(text, kind, current):
    found = re.findall(rf"^{kind} (\d+) = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise DacError(f"the units log holds no {kind} resistor")
    values = [number(value) / current for _, value in sorted(found, key=lambda item: int(item[0]))]
    return np.array(values)


# transistor figures

def scan_result(scan, level):
    """Scan codes at the switching point and the baseline between them.

    The last two codes that the scan reads are its end points: the lower
    must keep OUT high and the upper must turn it low.
    """
    codes = sorted(code for code, (_, out) in scan.items() if out is not None)
    high_out = [code for code in codes if scan[code][1] > level]
    low_out = [code for code in codes if scan[code][1] < level]
    if not high_out or not low_out:
        raise DacError("the DAC's range does not straddle the switching point: "
                       "the scan found no code on one side of it")
    low, high = max(high_out), min(low_out)
    if high != low + 1:
        raise DacError(f"the scan ended on codes {low} and {high}, not on two neighbours")
    return low, high, (scan[low][0] + scan[high][0]) / 2


def threshold_code(scan, rise, target):
    """The first code at or above target among the codes read on the way up.

    The code below it must have been read too and lie under target, so the
    code found is the first one and not merely one above.
    """
    above = [code for code in sorted(rise) if rise[code][0] >= target]
    if not above:
        raise DacError(f"no code read on the way up reaches {target:.6g} V")
    code = above[0]
    below = rise.get(code - 1, scan.get(code - 1))
    if below is None:
        raise DacError(f"code {code} reaches the target, but the code below it was not read")
    if below[0] >= target:
        raise DacError(f"code {code - 1} already reaches the target")
    return code


def transistor_figures(codes):
    """Ends, LSB, steps between neighbouring codes and monotonicity of the codes read."""
    for code in (0, FULL_SCALE):
        if code not in codes:
            raise DacError(f"code {code} was not read")
    ordered = [codes[code] for code in sorted(codes)]
    steps = [codes[code + 1] - codes[code] for code in sorted(codes) if code + 1 in codes]
    if not steps:
        raise DacError("no two neighbouring codes were read")
    bottom, top = codes[0], codes[FULL_SCALE]
    return {
        "dac_bottom_v": bottom,
        "dac_top_v": top,
        "dac_lsb_mv": (top - bottom) / FULL_SCALE * 1e3,
        "dac_code_step_max_mv": max(steps) * 1e3,
        "dac_code_step_min_mv": min(steps) * 1e3,
        "dac_monotonic": 1 if dac_model.monotonic(ordered) else 0,
    }


def settle_time(time, value, final, tolerance, start):
    """Time after start at which value last lay more than tolerance from final.

    A value still outside at the end of the record reads the whole record
    after start, so an unsettled or dead output never reads short.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or not time[0] <= start < time[-1]:
        raise MeasureError("the step lies outside the record")
    after = time >= start
    outside = np.abs(value[after] - final) > tolerance
    if not outside.any():
        return 0.0
    if outside[-1]:
        return float(time[-1] - start)
    last = np.flatnonzero(outside)[-1]
    return float(time[after][last + 1] - start)


def glitch(time, value, start, step):
    """Largest excursion of value after start beyond the band from its level at start to that plus step, in V."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or not time[0] <= start < time[-1]:
        raise MeasureError("the step lies outside the record")
    before = float(np.interp(start, time, value))
    after = value[time >= start]
    low, high = min(before, before + step), max(before, before + step)
    return float(max(after.max() - high, low - after.min(), 0.0))


def integrated_noise(path):
    plots = [p for p in rawfile.read(path) if p.name.lower().startswith("integrated")]
    if len(plots) != 1:
        raise MeasureError(f"expected one integrated noise plot in {path}, found {len(plots)}")
    return float(plots[0]["onoise_total"][0])


def window(plot, names, start, stop):
    """Time from start, and the named vectors, of the stretch [start, stop] of a record.

    The samples just outside each end are kept, so the stretch covers both ends.
    """
    time = np.asarray(plot["time"], dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record does not cover {start:g} to {stop:g} s")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    inside = slice(first, last + 1)
    return time[inside] - start, {name: np.asarray(plot[name], dtype=float)[inside] for name in names}


def idle_currents(time, vectors):
    front_end = -sum(waveform.average(time, vectors[name], *IDLE) for name in FRONT_END_CURRENTS)
    dac = -waveform.average(time, vectors[DAC_CURRENT], *IDLE)
    return front_end, dac


# model

def model_figures(nominal_text, mismatch_text, supply, codes, tap_kohm, code):
    """Linearity over all codes from the sampled units, and the check against the transistor codes."""
    unit = unit_values(nominal_text, "unit", UNIT_CURRENT)
    bottom = unit_values(nominal_text, "bottom", END_CURRENT).sum()
    top = unit_values(nominal_text, "top", END_CURRENT).sum()
    nominal = float(np.mean(unit))
    sigma = dac_model.unit_sigma(unit_values(mismatch_text, "unit", UNIT_CURRENT))

    # nominal string against the transistor codes
    ideal = dac_model.transfer(np.full(dac_model.CODES, nominal), bottom, top, supply)
    lsb, _, _ = dac_model.linearity(ideal)
    error, error_code = dac_model.worst_error_lsb(ideal, codes, lsb)

    # strings drawn with the sampled spread, worst of each figure over all of them
    strings = dac_model.draw_strings(nominal, sigma, STRINGS, SEED)
    inl_worst = dnl_worst = step_worst = 0.0
    monotonic = True
    first = None
    for units in strings:
        vout = dac_model.transfer(units, bottom, top, supply)
        _, inl, dnl = dac_model.linearity(vout)
        inl_worst = max(inl_worst, float(np.max(np.abs(inl))))
        dnl_worst = max(dnl_worst, float(np.max(np.abs(dnl[1:]))))
        step_worst = max(step_worst, float(np.max(np.diff(vout))))
        monotonic = monotonic and dac_model.monotonic(vout)
        if first is None:
            first = (vout, inl, dnl)

    # the tree's resistance is what the tap measurement holds beyond the string's own
    string_tap = dac_model.tap_resistance(np.full(dac_model.CODES, nominal), bottom, top)
    switches = tap_kohm * 1e3 - string_tap[code]
    if switches <= 0:
        raise DacError(f"the tap measured {tap_kohm:.4g} kohm, no more than the string's own")
    figures = {
        "dac_unit_ohm": nominal,
        "dac_unit_sigma_pct": sigma * 100,
        "dac_string_kohm": (bottom + nominal * dac_model.CODES + top) / 1e3,
        "dac_model_lsb_mv": lsb * 1e3,
        "dac_model_error_lsb": error,
        "dac_model_error_code": error_code,
        "dac_inl_lsb": inl_worst,
        "dac_dnl_lsb": dnl_worst,
        "dac_step_max_mv": step_worst * 1e3,
        "dac_model_monotonic": 1 if monotonic else 0,
        "dac_switch_kohm": switches / 1e3,
        "dac_tap_max_kohm": float(np.max(string_tap + switches)) / 1e3,
    }
    return figures, first


def write_tables(folder, transfer, codes):
    vout, inl, dnl = transfer
    with open(folder / TRANSFER_TABLE, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("code", "vout_v", "inl_lsb", "dnl_lsb"))
        for code in range(len(vout)):
            writer.writerow((code, f"{vout[code]:.9g}", f"{inl[code]:.6g}", f"{dnl[code]:.6g}"))
    with open(folder / CODES_TABLE, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("code", "vout_v"))
        for code in sorted(codes):
            writer.writerow((code, f"{codes[code]:.9g}"))


# bench

def chain_figures(folder, log, level):
    """Scanned baseline and threshold code, firing, supply currents and the tap resistance."""
    scan = readings(log, "scan code")
    low, high, baseline = scan_result(scan, level)
    if (low, high) != (int(printed(log, "scan_low")), int(printed(log, "scan_high"))):
        raise DacError("the deck and the log disagree on the scan's end codes")
    code = threshold_code(scan, readings(log, "rise code"), baseline + THRESHOLD_ABOVE)
    if int(printed(log, "threshold_code")) != code:
        raise DacError("the deck and the log disagree on the threshold code")
    figures = {"dac_baseline_v": baseline, "dac_scan_low": low, "dac_threshold_code": code,
               "dac_tap_kohm": printed(log, "tap_kohm")}

    plot = rawfile.plot_named(folder / "dac.raw", "transient")
    names = ("v(out)", *FRONT_END_CURRENTS, DAC_CURRENT)
    time, vectors = window(plot, names, HITS_BASE, HITS_BASE + HITS_RECORD)
    figures.update(posts.fires_once(time, vectors["v(out)"], level, time[-1]))
    front_end, dac = idle_currents(time, vectors)
    figures["idd_ma"] = (front_end + dac) * 1e3
    figures["dac_idd_ua"] = dac * 1e6
    figures["dac_power_uw"] = dac * posts.supply_voltage() * 1e6
    return figures


def step_figures(folder, codes):
    """Settling of VREF after the full-scale step and its excursion at the mid-scale carry."""
    lsb = (codes[FULL_SCALE] - codes[0]) / FULL_SCALE
    plot = rawfile.plot_named(folder / "dac.raw", "transient")
    step_time, step = window(plot, (VREF,), STEP_TIME, CARRY_START)
    carry_time, carry = window(plot, (VREF,), CARRY_TIME, STOP)
    return {
        "dac_settle_us": settle_time(step_time, step[VREF], codes[FULL_SCALE], lsb, 0.0) * 1e6,
        "dac_carry_settle_us": settle_time(carry_time, carry[VREF], codes[CARRY[1]], lsb, 0.0) * 1e6,
        "dac_carry_glitch_mv": glitch(carry_time, carry[VREF], 0.0,
                                      codes[CARRY[1]] - codes[CARRY[0]]) * 1e3,
    }


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DacError(f"not set: {', '.join(missing)}")
    return [Path(os.environ[name]).resolve() for name in names]


def run_deck(folder, template, name, root, header, netlist, codes, read_codes=()):
    deck = bench_deck(template.read_text(), root, header, netlist, codes, read_codes)
    (folder / name).write_text(deck)
    return ladder.run_ngspice(folder, name, name.replace(".sp", ".log"), NGSPICE_TROUBLE)


def main():
    try:
        folder, header, netlist = environment()
        root = Path.cwd()
        level = posts.supply_voltage() / 2
        codes = settings()
        geometry = string_geometry(netlist.read_text())

        print("running the unit resistors, nominal and with mismatch", flush=True)
        logs = {}
        for kind, name, mismatch in UNITS_DECKS:
            (folder / name).write_text(units_deck(UNITS_TEMPLATE.read_text(), header, mismatch, geometry))
            logs[kind] = ladder.run_ngspice(folder, name, name.replace(".sp", ".log"), NGSPICE_TROUBLE)

        print("scanning the baseline over the codes, then hits and code steps, in one transient",
              flush=True)
        log = run_deck(folder, CHAIN_TEMPLATE, "dac.sp", root, header, netlist, codes)
        figures = chain_figures(folder, log, level)
        code = int(figures["dac_threshold_code"])
        low = int(figures["dac_scan_low"])

        print("reading a handful of codes and the threshold noise on the DAC and its filter", flush=True)
        read = sorted(set(READ_CODES) | {low, low + 1, code - 1, code})
        codes_log = run_deck(folder, CODES_TEMPLATE, "dac_codes.sp", root, header, netlist,
                             {**codes, "code": code}, read)
        transistor = {c: value for c, (value, _) in readings(codes_log, "code").items()}
        if sorted(transistor) != read:
            raise DacError("the codes deck did not read every code it was given")
        figures.update(transistor_figures(transistor))
        figures["dac_threshold_v"] = transistor[code]
        figures["dac_threshold_above_mv"] = (transistor[code] - figures["dac_baseline_v"]) * 1e3
        figures["dac_bottom_margin_mv"] = (figures["dac_baseline_v"] - transistor[0]) * 1e3
        figures["dac_top_margin_mv"] = (transistor[FULL_SCALE] - figures["dac_baseline_v"]) * 1e3
        figures.update(step_figures(folder, transistor))
        figures["dac_switch_overdrive_v"] = min(printed(codes_log, "switch_overdrive_top_v"),
                                                printed(codes_log, "switch_overdrive_first_v"))
        figures["vn_vref_mv"] = integrated_noise(folder / "dac_noise.raw") * 1e3

        print("running the linearity model", flush=True)
        supply = number(re.findall(r"vdac = (\S+)", codes_log)[0])
        model, transfer = model_figures(logs["nominal"], logs["mismatch"], supply, transistor,
                                        figures["dac_tap_kohm"], code)
        figures.update(model)
        write_tables(folder, transfer, transistor)
    except (DacError, ladder.LadderError, dac_model.DacModelError, MeasureError, rawfile.RawFileError, KeyError,
            IndexError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
