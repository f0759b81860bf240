import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from harvest import coded, ngspice
from harvest.waveform import MeasureError

STORES = ("100p", "10n")
TARGETS = (5e-6, 50e-6, None)  # clamp current; None leaves the feed at its open-circuit voltage

# The rectifier at -10 dBm delivered as a Thevenin source at tt, from rf_steady into 10 kohm
# (0.5918 V, 59.2 uA) and 22 kohm (0.9408 V, 56.6 uA).
FEED_V = 8.7
FEED_OHM = 137e3

CLAMP = re.compile(r"^(XMC\s+)VRAIL(\s+)G(\s.*)$", re.IGNORECASE)


class Probe:
    """Names of the loop break in the probed netlist, as the decks see them from the top."""

    def __init__(self, flat):
        if flat:
            inner, element = "xcore.xlim_", "xcore."
        else:
            inner, element = "xcore.xlim.", "xcore.xlim."
        self.gate = f"{inner}g"
        self.clamp_gate = f"{inner}gc"
        self.voltage = f"v.{element}vtian"
        self.current = f"i.{element}itian"
        self.sense = f"v.{element}vclamp"
        self.clamp = f"i({self.sense})"
        self.raw_clamp = f"i({self.sense})"


def probed_netlist(text):
    """The cells with a Tian probe between the limiter's amplifier output and the clamp gate,
    and a sense source in the clamp's drain, with the netlist's Probe names.

    On the schematic the clamp is XMC in the limiter, with its gate on G. An extraction is one
    flat core where the clamp is every NMOS from VRAIL with its gate on xlim_g.
    """
    flat = ngspice.core_is_flat(text)
    cell = "core" if flat else "limiter"
    lines = text.splitlines()
    inside = False
    hits = []
    ends = None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif inside and words[:1] and words[0].lower() == ".ends":
            ends = number
            inside = False
        elif inside and flat and is_flat_clamp(words):
            hits.append(number)
        elif inside and not flat and CLAMP.match(line):
            hits.append(number)
    if not hits or (not flat and len(hits) != 1):
        raise ngspice.SimulationError(f"the {cell} holds {len(hits)} clamp lines driven from its gate net")
    if flat:
        for number in hits:
            words = lines[number].split()
            words[1:4] = ["xlim_cd" if net.lower() == "vrail" else net for net in words[1:4]]
            words[2] = "xlim_gc"
            lines[number] = " ".join(words)
        probe = ["vtian xlim_gc xlim_g dc 0 ac 0", "itian 0 xlim_g dc 0 ac 0", "vclamp VRAIL xlim_cd dc 0"]
    else:
        lines[hits[0]] = CLAMP.sub(r"\1CD\2GC\3", lines[hits[0]])
        probe = ["vtian GC G dc 0 ac 0", "itian 0 G dc 0 ac 0", "vclamp VRAIL CD dc 0"]
    lines[ends:ends] = probe
    return "\n".join(lines) + "\n", Probe(flat)


def is_flat_clamp(words):
    if len(words) < 6 or words[0][:1].lower() != "x" or words[5].lower() != "sg13_lv_nmos":
        return False
    drain, gate, source = (net.lower() for net in words[1:4])
    return gate == "xlim_g" and "vrail" in (drain, source) and "vss" in (drain, source)


def target_name(target):
    return "open" if target is None else f"{target * 1e6:g}u"


def case_name(store, target):
    return f"{store}_{target_name(target)}"


def circuit(netlist, code):
    trims = " ".join("vrail" if (code >> bit) & 1 else "0" for bit in range(4))
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        f"xcore 0 0 vrail ithr ilim good {trims} 0 core",
        "xbias vrail ilim ithr icmp 0 bias",
        f"xpgood vrail ithr icmp {trims} pg good 0 pgood",
        "xcw_ilim ilim 0 cparasitic c=19f",
        "cpg pg 0 10f",
        "cstore vrail 0 100p",
        "rload vrail 0 1meg",
        f"rfeed feed vrail {FEED_OHM:g}",
    ]


def search_deck(netlist, code, probe):
    """One sweep of the feed up from a 1.0 V rail, written out whole.

    An operating point solved cold at a high feed can land with the reference stopped, and at
    some corners the rail jumps on the way up, so each AC deck is seeded with the swept state
    at the first point where the clamp reaches its current.
    """
    lines = ["limiter loop, feed sweep for the clamp currents"] + circuit(netlist, code)
    lines += [
        f"vfeed feed 0 {FEED_V}",
        ".save all",
        "",
        "* stage latches start resolved, as in clamp_iv",
        ".nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.333 v(xcore.xrect.v1)=0.333",
        ".nodeset v(xcore.xrect.xstage2.a)=0.333 v(xcore.xrect.xstage2.b)=0.667 v(xcore.xrect.v2)=0.667",
        ".nodeset v(xcore.xrect.xstage3.a)=0.667 v(xcore.xrect.xstage3.b)=1.0",
        ".control",
        "set filetype=ascii",
        f"dc vfeed 1.0 {FEED_V} 0.01",
        "write sweep.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vector names, kinds and values (points by vectors) of a real ASCII rawfile."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    text = path.read_text(errors="replace")
    head, marker, values = text.partition("Values:")
    if not marker or "\nVariables:" not in head:
        raise ngspice.SimulationError(f"{path} is not an ASCII rawfile")
    names, kinds = [], []
    for line in head.partition("\nVariables:")[2].splitlines():
        words = line.split()
        if len(words) >= 3:
            names.append(words[1])
            kinds.append(words[2])
    numbers = values.split()
    width = len(names) + 1
    if not names or len(numbers) < width or len(numbers) % width:
        raise ngspice.SimulationError(f"{path} holds {len(numbers)} values for {len(names)} vectors")
    try:
        data = np.array([float(word) for word in numbers]).reshape(-1, width)[:, 1:]
    except ValueError as exc:
        raise ngspice.SimulationError(f"{path}: unparsed value") from exc
    return names, kinds, data


def state_at(names, kinds, row):
    """Node voltages of one point, without the sweep and branch currents."""
    state = {}
    for name, kind, value in zip(names, kinds, row):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in node and node != "v-sweep":
            state[node] = float(value)
    return state


def pick_point(clamp, target):
    """Index of the first point where the clamp reaches target, or the last point for None."""
    clamp = np.asarray(clamp, dtype=float)
    if target is None:
        return len(clamp) - 1
    reached = np.nonzero(clamp >= target)[0]
    if len(reached) == 0:
        raise MeasureError(f"the clamp never reaches {target:g} A in the sweep")
    return int(reached[0])


def ac_deck(netlist, code, target, level, state, probe):
    name = target_name(target)
    lines = [f"limiter loop broken at the clamp gate, clamp at {name}"] + circuit(netlist, code)
    lines += [f"vfeed feed 0 {level:.9g}", ""]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items())]
    lines += [
        "",
        f".save v({probe.gate}) v({probe.clamp_gate}) i({probe.voltage}) v(vrail) {probe.clamp}",
        ".control",
        "op",
        f"let clamp = {probe.clamp}",
        "let rail = v(vrail)",
        f'echo "# {name}: clamp $&clamp A at a rail of $&rail V"',
        'echo "op_clamp = $&clamp"',
        "destroy all",
    ]
    for store in STORES:
        lines.append(f"alter cstore = {store}")
        for injected, voltage, current in (("v", 1, 0), ("i", 0, 1)):
            lines += [
                f"alter @{probe.voltage}[acmag] = {voltage}",
                f"alter @{probe.current}[acmag] = {current}",
                "ac dec 40 1 1g",
                f"let gr = real(v({probe.gate}))",
                f"let gi = imag(v({probe.gate}))",
                f"let cr = real(v({probe.clamp_gate}))",
                f"let ci = imag(v({probe.clamp_gate}))",
                f"let br = real(i({probe.voltage}))",
                f"let bi = imag(i({probe.voltage}))",
                f"wrdata {case_name(store, target)}_{injected}.dat gr gi cr ci br bi",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_injection(path):
    """Frequency and the complex v(G), v(GC) and probe current of one AC run."""
    frequency, columns = ngspice.read_wrdata(path, 6)
    gate = columns[0] + 1j * columns[1]
    clamp_gate = columns[2] + 1j * columns[3]
    branch = columns[4] + 1j * columns[5]
    return frequency, gate, clamp_gate, branch


def return_ratio(voltage_run, current_run):
    """Tian's return ratio from the voltage and the current injection.

    The probe's source sits from G (amplifier side, x) to GC (clamp side, y), and the current is
    injected into G. Tv = -v(x)/v(y) with the voltage source on, Ti = i(x)/i(y) with the current
    source on, and T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    _, gate_v, clamp_v, _ = voltage_run
    _, _, _, branch_i = current_run
    tv = -gate_v / clamp_v
    into_clamp = -branch_i
    ti = (1 - into_clamp) / into_clamp
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, ratio):
    """Phase margin in degrees at the last fall of |T| through 1."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(ratio) or not np.all(np.isfinite(ratio)):
        raise MeasureError("the return ratio is empty or not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if gain_db[0] <= 0:
        raise MeasureError("the loop has no gain at the lowest frequency")
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop starts at {phase[0]:.0f} deg, so it is not negative feedback")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    k = falls[-1]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + at_crossing, crossing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    notes = []
    margins = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if not netlist_path or not Path(netlist_path).is_file() or not os.environ.get("SIGNOFF_HEADER"):
            raise ngspice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
        probed = (folder / "probed_cells.spice").resolve()
        text, probe = probed_netlist(Path(netlist_path).read_text())
        probed.write_text(text)

        code = coded.search_code(folder / "trim")
        ngspice.run(search_deck(probed, code, probe), folder, "search", transient_op_ok=True)
        names, kinds, data = read_raw(folder / "sweep.raw")
        for wanted in ("v(feed)", probe.raw_clamp):
            if wanted not in names:
                raise ngspice.SimulationError(f"the sweep holds no {wanted}")
        feed = data[:, names.index("v(feed)")]
        clamp = data[:, names.index(probe.raw_clamp)]
        for target in TARGETS:
            name = target_name(target)
            index = pick_point(clamp, target)
            state = state_at(names, kinds, data[index])
            log = ngspice.run(ac_deck(probed, code, target, feed[index], state, probe), folder, f"ac_{name}")
            solved = ngspice.figures(log).get("op_clamp")
            if solved is None or not 0.8 * clamp[index] <= solved <= 1.25 * clamp[index]:
                raise MeasureError(f"the {name} operating point left the swept state "
                                   f"({solved} A against {clamp[index]:.4g} A)")
            notes += [line for line in log.splitlines() if line.startswith("# ")]
            for store in STORES:
                case = case_name(store, target)
                voltage_run = read_injection(folder / f"{case}_v.dat")
                current_run = read_injection(folder / f"{case}_i.dat")
                margins[case] = phase_margin(voltage_run[0], return_ratio(voltage_run, current_run))
    except (ngspice.SimulationError, MeasureError, OSError) as exc:
        print(f"# loop failed: {exc}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for case, (margin, crossing) in margins.items():
        print(f"# {case}: crossing {crossing:.4g} Hz, margin {margin:.1f} deg")
    print(f"pm_deg = {min(margin for margin, _ in margins.values()):.4g}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
