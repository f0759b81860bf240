import argparse
import os
import sys
from pathlib import Path

import numpy as np

from harvest import ngspice, waveform

TARGET_V = 0.90
SEARCH_TEMP = 27.0
SWEEP = (0.55, 1.25, 0.002)
CODES = range(16)
MID_CODE = 8
# codes that the search may pick over mismatch with room left at either end
INNER_CODES = (2, 13)
REPEAT_TOLERANCE_V = 1e-4
STRAP_ON = 1.0
STRAP_OFF = 1e12
# error that marks a search code whose threshold lies outside the sweep
OUTSIDE_V = 10.0
CHOSEN = None


def sweep_points():
    low, high, step = SWEEP
    return int(round((high - low) / step)) + 1


def strap_values(code):
    """Resistor values that strap TRIM0 to TRIM3 for a code, as (name, ohm) pairs."""
    values = []
    for bit in range(4):
        high = (code >> bit) & 1
        values.append((f"rtrim{bit}h", STRAP_ON if high else STRAP_OFF))
        values.append((f"rtrim{bit}l", STRAP_OFF if high else STRAP_ON))
    return values


def strap_lines(code):
    """Alter commands that strap TRIM0 to TRIM3 for a code without re-parsing the deck."""
    return [f"alter {name} = {ohm:g}" for name, ohm in strap_values(code)]


def latch_lines(rail, command=".nodeset", prefix="xh.xcore.xrect"):
    """Start each rectifier stage, a cross-coupled latch with no RF, on its resolved side.

    Its symmetric point draws up to 20 times the resolved reverse current and has a negative
    incremental conductance, which stalls the operating point of the whole front end.
    """
    lines = []
    for stage in (1, 2, 3):
        low, high = rail * (stage - 1) / 3, rail * stage / 3
        names = [f"v({prefix}.xstage{stage}.a)={low:.4g}", f"v({prefix}.xstage{stage}.b)={high:.4g}"]
        if stage < 3:
            names.append(f"v({prefix}.v{stage})={high:.4g}")
        lines.append(f"{command} " + " ".join(names))
    return lines


def bench_lines():
    root = ngspice.project_root()
    lines = ngspice.header_lines()
    lines += [
        f".include {root}/netlist/harvester.spice",
        "",
        "* rail from a source with a real impedance, RF pins at DC",
        "vsupply supply 0 1.0",
        "rsupply supply vrail 1",
        "xh 0 0 vrail pg trim0 trim1 trim2 trim3 0 harvester",
        "cpg pg 0 10f",
    ]
    for bit in range(4):
        lines.append(f"rtrim{bit}h trim{bit} vrail {STRAP_OFF:g}")
        lines.append(f"rtrim{bit}l trim{bit} 0 {STRAP_ON:g}")
    lines += latch_lines(0.9)
    lines.append(".options method=gear reltol=1e-4")
    return lines


def search_steps():
    return [(f"search{code}", code, SEARCH_TEMP, True) for code in CODES]


def plan(temperature):
    """The sweeps of one sample, in order, as (label, code, temperature, rising).

    The search runs every code at 27 C. The deck then picks the code itself (CHOSEN), so
    that the rise and fall at the corner temperature see the same mismatch draw. The mid
    code is swept once more at the corner temperature and again at 27 C, to compare with
    its search sweep.
    """
    steps = search_steps()
    steps += [("rise", CHOSEN, temperature, True), ("fall", CHOSEN, temperature, False)]
    steps += [("untrimmed", MID_CODE, temperature, True), ("last", MID_CODE, SEARCH_TEMP, True)]
    return steps


def search_lines(code):
    """Error of one search sweep against the target, kept in a variable for the choice.

    The measure is guarded because a failed meas keeps its old value and logs an error, and
    a code whose threshold lies outside the sweep is expected at the trim range's ends.
    """
    last = sweep_points() - 1
    return [
        "let d = v(pg) - 0.5 * v(vrail)",
        f"let e = {OUTSIDE_V:g}",
        f"if d[0] < 0 & d[{last}] > 0",
        "  meas dc vth find v(vrail) when d=0 rise=1",
        f"  let e = abs(vth - {TARGET_V:g})",
        "end",
        f'set err{code} = "$&e"',
    ]


def choice_lines():
    """Nearest code to the target, the lower one on a tie, with its strap values."""
    lines = [f"set best = {MID_CODE}", f"set beste = {OUTSIDE_V:g}"]
    for name, ohm in strap_values(MID_CODE):
        lines.append(f"set {name} = {ohm:g}")
    for code in CODES:
        lines += [f"if $err{code} < $beste", f"  set best = {code}", f"  set beste = $err{code}"]
        lines += [f"  set {name} = {ohm:g}" for name, ohm in strap_values(code)]
        lines.append("end")
    lines.append('echo "trim_code_deck = $best"')
    return lines


def deck(steps):
    low, high, step = SWEEP
    lines = ["pg_trim sweeps of one sample"] + bench_lines() + [".control"]
    searched = False
    for label, code, temperature, rising in steps:
        if code is CHOSEN and not searched:
            raise ValueError("the chosen code is swept before the search")
        lines.append(f"option temp={temperature:g}")
        if code is CHOSEN:
            lines += [f"alter {name} = ${name}" for name, _ in strap_values(MID_CODE)]
        else:
            lines += strap_lines(code)
        if rising:
            lines.append(f"dc vsupply {low:g} {high:g} {step:g}")
        else:
            lines.append(f"dc vsupply {high:g} {low:g} {-step:g}")
        lines.append(f"wrdata {label}.dat v(vrail) v(pg)")
        if label.startswith("search"):
            lines += search_lines(code)
        lines.append("destroy all")
        if label == f"search{CODES[-1]}":
            lines += choice_lines()
            searched = True
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, rising):
    swept, (vrail, pg) = ngspice.read_wrdata(path, 2, monotonic=rising)
    low, high, step = SWEEP
    # the supply's own sweep must reach both ends; the rail lags it by the drop in rsupply
    if swept.min() > low + step / 2 or swept.max() < high - step / 2:
        raise waveform.MeasureError(f"{path}: sweep covers {swept.min():g} to {swept.max():g} V, "
                                    f"not {low:g} to {high:g} V")
    return vrail, pg


def threshold(path, rising):
    """Rail voltage where PG crosses half the rail, in the sweep's own direction."""
    vrail, pg = read_sweep(path, rising)
    return waveform.crossing(vrail, pg - vrail / 2, 0.0, rising=rising, expect_points=sweep_points(),
                             settled=True)


def search_threshold(path):
    """Rising threshold of a search sweep, or None where it lies outside the sweep."""
    vrail, pg = read_sweep(path, True)
    above = pg - vrail / 2 > 0
    if above[0] or not above[-1]:
        return None
    return waveform.crossing(vrail, pg - vrail / 2, 0.0, rising=True, expect_points=sweep_points(),
                             settled=True)


def choose_code(thresholds, target=TARGET_V):
    """The code whose rising threshold lies nearest the target; the lower code on a tie.

    A code whose threshold lay outside the sweep is given as None.
    """
    if len(thresholds) != len(CODES):
        raise waveform.MeasureError(f"{len(thresholds)} codes measured, expected {len(CODES)}")
    found = {code: value for code, value in thresholds.items() if value is not None}
    if not found:
        raise waveform.MeasureError("no code has its threshold inside the sweep")
    codes = sorted(found)
    errors = [abs(found[code] - target) for code in codes]
    return codes[int(np.argmin(errors))]


def trim_span(thresholds, target=TARGET_V):
    """Lowest and highest mid-code threshold that the search still trims with an inner code.

    Every code's threshold scales with the mid code's, so a part whose mid code trips at u
    picks the inner code k over its outer neighbour j while the target lies nearer to
    u * v_k / v_mid, up to where it sits midway between the two.
    """
    mid = thresholds.get(MID_CODE)
    if mid is None:
        raise waveform.MeasureError("the mid code's threshold lies outside the sweep")
    ends = []
    for inner, outer in ((INNER_CODES[0], INNER_CODES[0] - 1), (INNER_CODES[1], INNER_CODES[1] + 1)):
        pair = thresholds.get(inner), thresholds.get(outer)
        if None in pair:
            raise waveform.MeasureError(f"code {inner} or {outer} lies outside the sweep")
        ends.append(2 * target * mid / sum(pair))
    return min(ends), max(ends)


def search(folder):
    """Thresholds of the search sweeps in folder and the code that they pick."""
    thresholds = {code: search_threshold(Path(folder) / f"search{code}.dat") for code in CODES}
    return thresholds, choose_code(thresholds)


def search_code(folder):
    """Run the 27 C search alone and return the code that it picks."""
    ngspice.run(deck(search_steps()), folder, "search", transient_op_ok=True)
    return search(folder)[1]


def evaluate(folder, steps, deck_code):
    labels = {label for label, *_ in steps}
    if not {"rise", "fall", "untrimmed", "last"} <= labels:
        raise waveform.MeasureError("the plan lacks the chosen code's or the mid code's sweeps")
    thresholds, code = search(folder)
    if code != deck_code:
        raise waveform.MeasureError(f"the deck picked code {deck_code} and its sweeps pick {code}")
    folder = Path(folder)
    mid = thresholds[MID_CODE]
    last = threshold(folder / "last.dat", True)
    if mid is None or abs(mid - last) > REPEAT_TOLERANCE_V:
        raise waveform.MeasureError(
            f"mid code read {mid} V in the search and {last:.5f} V last: "
            "the sample did not keep one mismatch draw")
    rise = threshold(folder / "rise.dat", True)
    fall = threshold(folder / "fall.dat", False)
    results = {
        "vrise_v": rise,
        "vfall_v": fall,
        "hyst_mv": 1e3 * (rise - fall),
        "vrise_untrimmed_v": threshold(folder / "untrimmed.dat", True),
        "vrise_27c_v": thresholds[code],
        "trim_code": code,
        "repeat_uv": 1e6 * abs(mid - last),
    }

    # an outer code can lie beyond the sweep at the extreme corners
    try:
        results["trim_span_low_v"], results["trim_span_high_v"] = trim_span(thresholds)
    except waveform.MeasureError as exc:
        print(f"# no trim span: {exc}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/pg_trim"))
    args = parser.parse_args(argv)
    if args.temp is None:
        parser.error("the corner temperature is needed (SIGNOFF_TEMP)")
    steps = plan(float(args.temp))
    try:
        log = ngspice.run(deck(steps), args.folder, "pg_trim", transient_op_ok=True)
        deck_code = ngspice.figures(log).get("trim_code_deck")
        if deck_code is None:
            raise ngspice.SimulationError("the deck printed no trim code")
        results = evaluate(args.folder, steps, int(deck_code))
        results["op_fallbacks"] = ngspice.transient_ops(log)
    except (ngspice.SimulationError, waveform.MeasureError) as exc:
        print(f"# pg_trim failed: {exc}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
