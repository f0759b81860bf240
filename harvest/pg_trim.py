import argparse
import math
import os
import re
import sys
from pathlib import Path

from harvest import ngspice, waveform

DECK = ngspice.project_root() / "benches" / "pg_trim.sp"
TARGET_V = 0.90
SEARCH_TEMP = 27.0
SWEEP = (0.55, 1.25, 0.002)
CODES = range(16)
MID_CODE = 8
# codes that the search may pick over mismatch with room left at either end
INNER_CODES = (2, 13)
SPAN_CODES = (INNER_CODES[0] - 1, INNER_CODES[0], INNER_CODES[1], INNER_CODES[1] + 1)
SEARCH_WEIGHTS = (8, 4, 2, 1)
REPEAT_TOLERANCE_V = 1e-4
SWEEP_FILES = ("rise", "fall", "untrimmed", "last")


def sweep_points():
    low, high, step = SWEEP
    return int(round((high - low) / step)) + 1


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


def nominal_run():
    """True on the run without mismatch: signoff leaves SIGNOFF_SEED empty there."""
    return not os.environ.get("SIGNOFF_SEED")


def fill(text, values):
    """The deck with its `.csparam` lines set and the corner's header included."""
    for name, value in values.items():
        line = re.compile(rf"^\.csparam\s+{name}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        if len(line.findall(text)) != 1:
            raise ngspice.SimulationError(f"the deck must hold exactly one '.csparam {name}=' line")
        text = line.sub(f".csparam {name}={value:g}", text)
    title, _, body = text.partition("\n")
    return "\n".join([title] + ngspice.header_lines() + [body])


def deck(temperature, span=False, search_only=False):
    low, high, step = SWEEP
    values = {
        "corner_temp": temperature,
        "search_temp": SEARCH_TEMP,
        "target": TARGET_V,
        "sweep_low": low,
        "sweep_high": high,
        "sweep_step": step,
        "span_codes": int(span),
        "search_only": int(search_only),
    }
    return fill(DECK.read_text(), values)


def clear(folder):
    """Remove sweeps of an earlier run, so that a sweep this run left out cannot be read."""
    names = [f"search{code}" for code in CODES] + [f"span{code}" for code in SPAN_CODES]
    for name in names + list(SWEEP_FILES):
        (Path(folder) / f"{name}.dat").unlink(missing_ok=True)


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
    """Rising threshold of a 27 C sweep: -inf where PG is high from its start, +inf where it never rises."""
    vrail, pg = read_sweep(path, True)
    above = pg - vrail / 2 > 0
    if above[0]:
        return -math.inf
    if not above[-1]:
        return math.inf
    return waveform.crossing(vrail, pg - vrail / 2, 0.0, rising=True, expect_points=sweep_points(),
                             settled=True)


def binary_search(threshold_of, target=TARGET_V):
    """The code whose rising threshold lies nearest the target, the lower code on a tie.

    The threshold grows with the code, so the code is built bit by bit as the highest one at
    or below the target and then set against the code above it. threshold_of(code) gives a
    code's threshold, infinite outside the sweep; such a code is never picked.
    """
    low_code = high_code = None
    base = 0
    for weight in SEARCH_WEIGHTS:
        code = base + weight
        if threshold_of(code) <= target:
            low_code = base = code
        else:
            high_code = code
    if low_code is None:
        if threshold_of(0) <= target:
            low_code = 0
        else:
            high_code = 0
    candidates = [code for code in (low_code, high_code)
                  if code is not None and math.isfinite(threshold_of(code))]
    if not candidates:
        raise waveform.MeasureError("no code has its threshold inside the sweep")
    return min(candidates, key=lambda code: abs(threshold_of(code) - target))


def search(folder):
    """Thresholds of the search sweeps in folder and the code that they pick."""
    thresholds = {}

    def threshold_of(code):
        if code not in thresholds:
            thresholds[code] = search_threshold(Path(folder) / f"search{code}.dat")
        return thresholds[code]

    code = binary_search(threshold_of)
    return thresholds, code


def run(folder, name, text):
    clear(folder)
    log = ngspice.run(text, folder, name, transient_op_ok=True)
    found = ngspice.figures(log).get("trim_code_deck")
    return log, None if found is None else int(found)


def checked_search(folder, deck_code):
    thresholds, code = search(folder)
    if deck_code is None:
        raise ngspice.SimulationError("the deck printed no trim code")
    if code != deck_code:
        raise waveform.MeasureError(f"the deck picked code {deck_code} and its sweeps pick {code}")
    return thresholds, code


def search_code(folder):
    """Run the 27 C search alone and return the code that it picks."""
    _, deck_code = run(folder, "search", deck(SEARCH_TEMP, search_only=True))
    return checked_search(folder, deck_code)[1]


def trim_span(thresholds, target=TARGET_V):
    """Lowest and highest mid-code threshold that the search still trims with an inner code.

    Every code's threshold scales with the mid code's, so a part whose mid code trips at u
    picks the inner code k over its outer neighbour j while the target lies nearer to
    u * v_k / v_mid, up to where it sits midway between the two.
    """
    mid = thresholds.get(MID_CODE)
    if mid is None or not math.isfinite(mid):
        raise waveform.MeasureError("the mid code's threshold lies outside the sweep")
    ends = []
    for inner, outer in ((INNER_CODES[0], INNER_CODES[0] - 1), (INNER_CODES[1], INNER_CODES[1] + 1)):
        pair = thresholds.get(inner), thresholds.get(outer)
        if None in pair or not all(math.isfinite(value) for value in pair):
            raise waveform.MeasureError(f"code {inner} or {outer} lies outside the sweep")
        ends.append(2 * target * mid / sum(pair))
    return min(ends), max(ends)


def evaluate(folder, deck_code, span):
    folder = Path(folder)
    thresholds, code = checked_search(folder, deck_code)
    mid = thresholds[MID_CODE]
    last = threshold(folder / "last.dat", True)
    if not math.isfinite(mid) or abs(mid - last) > REPEAT_TOLERANCE_V:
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
    if not span:
        return results

    # an outer code can lie beyond the sweep at the extreme corners
    span_thresholds = {code: search_threshold(folder / f"span{code}.dat") for code in SPAN_CODES}
    span_thresholds[MID_CODE] = mid
    try:
        results["trim_span_low_v"], results["trim_span_high_v"] = trim_span(span_thresholds)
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

    # The span rows are judged on the nominal run alone, so mismatch samples skip its sweeps.
    span = nominal_run()
    try:
        log, deck_code = run(args.folder, "pg_trim", deck(float(args.temp), span=span))
        results = evaluate(args.folder, deck_code, span)
        results["op_fallbacks"] = ngspice.transient_ops(log)
    except (ngspice.SimulationError, waveform.MeasureError, OSError) as exc:
        print(f"# pg_trim failed: {exc}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
