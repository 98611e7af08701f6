"""TIA loop gain on a copy of the core's netlist"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RF_CODES = (0, 1, 2, 3)
IB_CODES = (0, 1, 2, 3)
DEFAULTS = {"rf": 2, "ib": 0, "hys": 1}

# the amplifier input: Mn1 and the pull-up's coupling capacitor
MN1_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
NFET_FAMILY = "sky130_fd_pr__nfet_01v8"
PULLUP_MODEL = "sky130_fd_pr__pfet_01v8"
COUPLING_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SPLIT_GATE = "g_split"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class NetlistError(Exception):
    """A netlist that cannot be read, flattened or split."""


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def logical_lines(text):
    """Lines of a SPICE netlist, lowercased, with comments cut and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse_subckts(text):
    """Every .subckt of a netlist by name. Lines outside a .subckt are left out."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1:2]} inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(".subckt with no name")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports)
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(tokens)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts


def split_element(tokens):
    """Name, nodes, model and parameters of one element line."""
    name = tokens[0]
    kind = name[0]
    if kind == "x":
        plain = [i for i, t in enumerate(tokens) if "=" not in t]
        model_index = plain[-1]
        if model_index < 2:
            raise NetlistError(f"instance with no nodes: {' '.join(tokens)}")
        return name, tokens[1:model_index], tokens[model_index], tokens[model_index + 1:]
    counts = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}
    if kind not in counts or len(tokens) < counts[kind] + 2:
        raise NetlistError(f"element not allowed in the core: {' '.join(tokens)}")
    count = counts[kind]
    return name, tokens[1:1 + count], tokens[1 + count], tokens[2 + count:]


def flatten(subckts, top):
    """The elements of subckt top with every subckt of the netlist expanded.

    Each element is [name, nodes, model, parameters]. Ports of top keep their
    names, and inner nets take the path of their instances (xcore_xtia_d1),
    as an extraction names them.
    """
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    elements = []

    def expand(subckt, nets, path, depth):
        if depth > 20:
            raise NetlistError(f"subckt {subckt.name} instantiates itself")

        def net(node):
            if node in nets:
                return nets[node]
            if node in ("0", "gnd"):
                return "0"
            return "_".join(path + [node])

        for tokens in subckt.lines:
            name, nodes, model, parameters = split_element(tokens)
            mapped = [net(n) for n in nodes]
            if name[0] == "x" and model in subckts:
                child = subckts[model]
                if parameters:
                    raise NetlistError(f"parameters on {name} are not supported")
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{name} has {len(nodes)} nodes, {model} {len(child.ports)} ports")
                expand(child, dict(zip(child.ports, mapped)), path + [name], depth + 1)
            else:
                flat_name = name[0] + "_".join(path + [name]) if path else name
                elements.append([flat_name, mapped, model, parameters])

    expand(subckts[top], {port: port for port in subckts[top].ports}, [], 0)
    return elements


def split_mn1_gate(elements, gate="in", source="vss", new_gate=SPLIT_GATE):
    """Move the amplifier's input from gate onto new_gate, in place.

    The input is Mn1 and the coupling capacitor of the pull-up. Mn1 is every
    nfet_01v8_lvt with its gate on IN, one diffusion on VSS and the
    other on a diffusion of an nfet of either kind whose gate is not IN (the cascode). An extraction may
    give it as several fingers; each one is moved. The pull-up is a pfet
    whose drain is the cascode's drain (OUT) and whose gate is coupled to IN
    by a MIM capacitor; that capacitor's IN plate is moved too, because it
    is a second forward path that a probe at Mn1's gate alone would leave
    closed. Returns the names of the elements moved.
    """
    def is_model(element, model):
        return element[2] == model or element[2].startswith(model + "_")

    nfets = [e for e in elements if is_model(e, NFET_FAMILY) and len(e[1]) == 4]
    cascode_diffusions = {net for e in nfets if e[1][1] != gate for net in (e[1][0], e[1][2])}
    moved = []
    drains = set()
    for element in elements:
        nodes = element[1]
        if element[2] != MN1_MODEL or len(nodes) != 4 or nodes[1] != gate:
            continue
        # an extraction lists a finger's diffusions in either order
        diffusions = (nodes[0], nodes[2])
        if source not in diffusions:
            continue
        drain = diffusions[1] if diffusions[0] == source else diffusions[0]
        if drain in cascode_diffusions:
            nodes[1] = new_gate
            moved.append(element[0])
            drains.add(drain)
    if not moved:
        raise NetlistError(f"no {MN1_MODEL} with its gate on {gate}, its source on {source} "
                           "and a cascode on its drain")
    if len(drains) != 1:
        raise NetlistError(f"the devices taken for Mn1 ({', '.join(moved)}) have "
                           f"{len(drains)} drains, not one")

    # move the pull-up's coupling capacitor
    mn1_drain = drains.pop()
    outputs = {e[1][0] if e[1][2] == mn1_drain else e[1][2]
               for e in nfets if mn1_drain in (e[1][0], e[1][2]) and e[0] not in moved}
    pullup_gates = {e[1][1] for e in elements
                    if is_model(e, PULLUP_MODEL) and len(e[1]) == 4
                    and (e[1][0] in outputs or e[1][2] in outputs)}
    for element in elements:
        nodes = element[1]
        if not is_model(element, COUPLING_MODEL) or len(nodes) != 2:
            continue
        if gate in nodes and (set(nodes) - {gate}) & pullup_gates:
            nodes[nodes.index(gate)] = new_gate
            moved.append(element[0])
    return moved


def core_netlists(cells_path):
    """The cells that signoff supplies, and the core and the frontend levels above them.

    The core comes from the supplied netlist once it holds one (extracted),
    and from circuits/core.spice until then.
    """
    cells_path = Path(cells_path)
    if not cells_path.is_file():
        raise NetlistError(f"{cells_path}: no such netlist")
    cells = cells_path.read_text()
    subckts = parse_subckts(cells)
    for level in ("core", "frontend"):
        if level not in subckts:
            source = ROOT / "circuits" / f"{level}.spice"
            subckts.update(parse_subckts(source.read_text()))
    return subckts


def split_frontend(cells_path):
    """The front end, flat, with Mn1's gate on a port of its own, as SPICE text."""
    subckts = core_netlists(cells_path)
    top = subckts["frontend"]
    elements = flatten(subckts, "frontend")
    moved = split_mn1_gate(elements)
    lines = [f".subckt frontend_split {' '.join(top.ports)} {SPLIT_GATE}"]
    for name, nodes, model, parameters in elements:
        lines.append(" ".join([name, *nodes, model, *parameters]))
    lines.append(".ends frontend_split")
    return "\n".join(lines) + "\n", moved


def settings():
    """Setting codes of the run, from signoff's environment."""
    codes = {}
    for key, default in DEFAULTS.items():
        text = os.environ.get(f"SIGNOFF_{key.upper()}", str(default))
        try:
            codes[key] = int(float(text))
        except ValueError:
            raise NetlistError(f"SIGNOFF_{key.upper()} is not a code: {text!r}") from None
    return codes


def deck(header, split_netlist, codes):
    """The ngspice deck: two probed copies of the front end and the sweep of every code."""
    rf, ib, hys = codes["rf"], codes["ib"], codes["hys"]
    rf_codes = " ".join(str(c) for c in RF_CODES)
    ib_codes = " ".join(str(c) for c in IB_CODES)
    return f"""* TIA loop gain at every Rf and I2 code
.include {header}
.include {ROOT}/benches/board.spice

.param rf={rf} ib={ib} hys={hys}
.csparam rf_code={{rf}}
.csparam ib_default={{ib}}
.csparam bit_level={{vdd}}

{split_netlist}
* front end with the Tian probe between IN and the gate of Mn1
* Two copies, one driven by the voltage probe and one by the current probe,
* so that a single AC run gives both halves of the double injection.
.subckt probed_frontend vac=0 iac=0 rf=2 ib=0 hys=1
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={{rf}} ib={{ib}} hys={{hys}}
Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 G frontend_split
Xinj INJ injection
Xvth VTH threshold level=0.3
Csensor IN 0 3.4p
Cload OUT 0 20f
Vprobe J IN dc 0 ac {{vac}}
Iprobe 0 J dc 0 ac {{iac}}
Vsense J G dc 0
.ends probed_frontend

Xvolt probed_frontend vac=1 iac=0 rf={{rf}} ib={{ib}} hys={{hys}}
Xcurr probed_frontend vac=0 iac=1 rf={{rf}} ib={{ib}} hys={{hys}}

.control
set num_threads=1
let worst = 1000
let worst_code = -1
let pm_4k4 = -999
let ugf_4k4 = 0
set bit_high = "$&bit_level"

* set the threshold 5 mV above FOL, as in use
op
let threshold = v(xvolt.xfe.fol) + 5m
alter v.xvolt.xvth.vlevel dc = $&threshold
alter v.xcurr.xvth.vlevel dc = $&threshold

* sweep every code
foreach rfc {rf_codes}
  foreach ibc {ib_codes}
    let rf1 = floor($rfc / 2) * $bit_high
    let rf0 = ($rfc - 2 * floor($rfc / 2)) * $bit_high
    let ib1 = floor($ibc / 2) * $bit_high
    let ib0 = ($ibc - 2 * floor($ibc / 2)) * $bit_high
    alter v.xvolt.xset.vrf1 dc = $&rf1
    alter v.xvolt.xset.vrf0 dc = $&rf0
    alter v.xvolt.xset.vib1 dc = $&ib1
    alter v.xvolt.xset.vib0 dc = $&ib0
    alter v.xcurr.xset.vrf1 dc = $&rf1
    alter v.xcurr.xset.vrf0 dc = $&rf0
    alter v.xcurr.xset.vib1 dc = $&ib1
    alter v.xcurr.xset.vib0 dc = $&ib0
    ac dec 40 100k 100G

    * combine the voltage and current loop gains
    let tv = -v(xvolt.in) / v(xvolt.j)
    let ti = i(v.xcurr.vprobe) / i(v.xcurr.vsense)
    let loop_gain = (tv * ti - 1) / (2 + tv + ti)
    let gain_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    let last = length(gain_db) - 1

    * take the worse of the first and last unity crossings, with the phase in (-360, 0]
    * A loop that never crosses unity keeps -999, so it fails every row.
    let pm = -999
    let ugf = 0
    if (gain_db[0] > 0) & (gain_db[last] < 0)
      meas ac ugf_first when gain_db=0 fall=1
      meas ac ugf_last when gain_db=0 fall=last
      meas ac phase_first find phase_deg at=ugf_first
      meas ac phase_last find phase_deg at=ugf_last
      let phase_worst = min(phase_first, phase_last)
      let phase_worst = phase_worst + 360 * floor(-phase_worst / 360)
      let pm = 180 + phase_worst
      let ugf = ugf_first
    end
    echo "pm_rf{{$rfc}}_ib{{$ibc}}_deg = $&pm"

    if pm < worst
      let worst = pm
      let worst_code = 4 * $rfc + $ibc
    end
    if ($rfc = 3) & ($ibc = ib_default)
      let pm_4k4 = pm
      let ugf_4k4 = ugf / 1G
    end
  end
end

echo "pm_4k4_deg = $&pm_4k4"
echo "ugf_4k4_ghz = $&ugf_4k4"
echo "pm_worst_deg = $&worst"
echo "pm_worst_code = $&worst_code"

* take the idle current of one copy at the run's own codes from a short transient
* This comes last, because a save list would also thin out the AC runs.
let rf1 = floor(rf_code / 2) * $bit_high
let rf0 = (rf_code - 2 * floor(rf_code / 2)) * $bit_high
let ib1 = floor(ib_default / 2) * $bit_high
let ib0 = (ib_default - 2 * floor(ib_default / 2)) * $bit_high
alter v.xvolt.xset.vrf1 dc = $&rf1
alter v.xvolt.xset.vrf0 dc = $&rf0
alter v.xvolt.xset.vib1 dc = $&ib1
alter v.xvolt.xset.vib0 dc = $&ib0
save i(v.xvolt.xvdda.vsource) i(v.xvolt.xvddd.vsource)
tran 20p 10n
meas tran idda_a avg i(v.xvolt.xvdda.vsource) from=5n to=10n
meas tran iddd_a avg i(v.xvolt.xvddd.vsource) from=5n to=10n
let idd_ma = -(idda_a + iddd_a) * 1k
echo "idd_ma = $&idd_ma"
.endc
.end
"""


def figures_from_log(text):
    """Figures that the deck printed, checked for every code and for ngspice's errors."""
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise NetlistError(f"ngspice reported: {errors[0].strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    expected = [f"pm_rf{rf}_ib{ib}_deg" for rf in RF_CODES for ib in IB_CODES]
    expected += ["idd_ma", "pm_4k4_deg", "ugf_4k4_ghz", "pm_worst_deg", "pm_worst_code"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise NetlistError(f"ngspice printed no {', '.join(missing)}")
    return {name: figures[name] for name in expected}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise NetlistError(f"{key} is not set")

        print("splitting the amplifier input from IN in a copy of the core's netlist")
        split_netlist, moved = split_frontend(os.environ["SIGNOFF_NETLIST"])
        print(f"moved {', '.join(moved)} off IN")
        (folder / "frontend_split.spice").write_text(split_netlist)
        (folder / "loop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], split_netlist, settings()))

        print("running the AC sweeps of every Rf and I2 code")
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise NetlistError(f"ngspice exited with {result.returncode}; see {folder / 'loop.log'}")
        figures = figures_from_log(result.stdout + result.stderr)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
