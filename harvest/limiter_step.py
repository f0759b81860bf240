import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from harvest import coded, loop, model_bench, ngspice, rf_steady, waveform

# FEED
LEVELS_DBM = (-10.0, -19.0)
HOLDS_V = (1.00, 1.15)     # both below the knee, where the clamp takes a fraction of a microamp
AT_V = 1.3                 # the feed's current is also printed here
POWER_TOLERANCE = 0.02     # delivered power at the upper hold against the level
MAX_PAIRS = 6
RAISE = math.sqrt(2.0)     # source step when the pins give power back
# rf_steady's 120 cycles, the last 40 averaged. Against 300 cycles with the last 200 averaged
# (--feed-check at tt, extracted core), the -10 dBm currents at 1.00 and 1.15 V agreed within
# 0.17 % and the current at 1.3 V within 0.04 %, though the fit moved from 9.674 V behind
# 156.1 kohm to 9.207 V behind 147.5 kohm, and the 100 pF hold peak moved by 0.06 mV. At -19 dBm
# the currents agreed within 5.1 % and the fit moved from 2.753 V behind 221.3 kohm to 2.542 V
# behind 185.4 kohm, which moved the knee case's start by 0.09 mV and its 100 pF peak by 1.5 mV.
FEED_SETTINGS = rf_steady.SETTINGS

# STEPS
STEP_S = 2e-6
HOLD_V = 1.0
HOLD_OHM = 10.0
HOLD_TOLERANCE_V = 5e-3
KNEE_RANGE_V = (1.1, 1.3)
LAST_SHARE = 0.1           # a peak in this last share of the run is not decided
# The latest peak came 101 us into the 10 nF run at slow_cold, and every rail then fell
# steadily towards about 1.21 V (by-hand runs of 0.2 to 1.5 ms of each case at each corner).
STOP_S = {"100p": 200e-6, "1n": 300e-6, "10n": 600e-6}
CASES = (
    ("hold", ("100p", "1n", "10n")),
    ("knee", ("100p", "1n")),
)
KNEE_SWEEP_V = (1.10, 1.30, 0.001)
DECK = "benches/limiter_step.sp"
DATA = "limiter_step.dat"


def level_name(level):
    return f"m{-level:.0f}dbm" if level < 0 else f"p{level:.0f}dbm"


def thevenin(points):
    """Open-circuit voltage and resistance through two (rail, current into the rail) points."""
    try:
        (v1, i1), (v2, i2) = sorted((float(v), float(i)) for v, i in points)
    except (TypeError, ValueError) as exc:
        raise waveform.MeasureError(f"the feed needs two (rail, current) points: {exc}") from None
    if not all(math.isfinite(x) for x in (v1, i1, v2, i2)):
        raise waveform.MeasureError("a feed point is not finite")
    if v2 <= v1:
        raise waveform.MeasureError(f"the feed points share one rail, {v1:g} V")
    if i1 <= 0 or i2 <= 0:
        raise waveform.MeasureError(f"the current does not flow into the rail ({i1:g} A, {i2:g} A)")
    if i1 <= i2:
        raise waveform.MeasureError(f"the feed's resistance is not positive ({i1:g} A at {v1:g} V, "
                                    f"{i2:g} A at {v2:g} V)")
    resistance = (v2 - v1) / (i1 - i2)
    return v1 + i1 * resistance, resistance


def held_run(folder, name, amplitude, hold_v, code, settings=FEED_SETTINGS):
    """Delivered power and the mean current into the held rail of one RF run.

    The current is net of what the limiter, bias and pgood draw, and the step deck holds those
    blocks again, so the feed reads low by their current (0.24 uA at tt and 0.56 uA at
    fast_hot at 1.0 V, idle), about 1 % of the -10 dBm feed.
    """
    power, current, _, _ = model_bench.held_rail_run(folder, name, amplitude, hold_v, code, settings)
    print(f"# {name}: asrc {amplitude:.5g} V, delivered {1e6 * power:.3f} uW, "
          f"into the rail {1e6 * current:.3f} uA at {hold_v:.2f} V", flush=True)
    return power, current


def next_amplitude(target, tried):
    """The source for the next pair from (amplitude, power at the upper hold) of those run.

    The first step takes power as the square of the source. Near the rectifier's threshold
    power grows faster (as the 4.2 power at slow_cold and the 3.3 power at fast_hot, at
    -19 dBm), so that step can land 25 % off, and the steps after it follow the power law of
    the last two pairs.
    """
    amplitude, power = tried[-1]
    exponent = 2.0
    if len(tried) > 1:
        (a0, p0), (a1, p1) = tried[-2:]
        if a0 != a1 and p0 > 0 and p1 > 0:
            exponent = min(8.0, max(1.0, math.log(p1 / p0) / math.log(a1 / a0)))
    return amplitude * (target / power) ** (1.0 / exponent)


def feed(folder, level, code, settings=FEED_SETTINGS):
    """The Thevenin source of the front end at a level delivered at the upper hold."""
    target = rf_steady.dbm_to_w(level)
    amplitude, _ = rf_steady.starting_point(level, 1e6)
    tried = []
    power = 0.0
    for attempt in range(1, MAX_PAIRS + 1):
        # A source below the rectifier's threshold at the upper hold gives power back at the
        # pins (the schematic at fast_hot, -19 dBm, first source), so it is raised by 3 dB.
        try:
            upper = held_run(folder, f"feed_{level_name(level)}_{attempt}_{1000 * HOLDS_V[-1]:.0f}mv",
                             amplitude, HOLDS_V[-1], code, settings)
        except waveform.NoPowerError:
            print(f"# {level:g} dBm: no power taken at {HOLDS_V[-1]} V with {amplitude:.5g} V, "
                  f"source raised by 3 dB", flush=True)
            amplitude *= RAISE
            continue
        lower = held_run(folder, f"feed_{level_name(level)}_{attempt}_{1000 * HOLDS_V[0]:.0f}mv",
                         amplitude, HOLDS_V[0], code, settings)
        runs = [lower, upper]
        power = upper[0]
        if power <= 0:
            raise waveform.MeasureError(f"the run at {HOLDS_V[-1]} V delivered no power")
        tried.append((amplitude, power))
        if attempt > 1 and abs(power / target - 1) <= POWER_TOLERANCE:
            break
        amplitude = next_amplitude(target, tried)
    else:
        raise waveform.MeasureError(f"{level:g} dBm: {1e6 * power:.3f} uW delivered after "
                                    f"{MAX_PAIRS} pairs, against {1e6 * target:.3f} uW")
    voc, resistance = thevenin([(hold, current) for hold, (_, current) in zip(HOLDS_V, runs)])
    return {"voc": voc, "rout": resistance, "pdel": power, "asrc": amplitude}


# STEP RUNS

def peak(time, rail):
    """The highest rail of a run, refused while it lies in the run's last tenth."""
    time = np.asarray(time, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if time.size < 2 or time.shape != rail.shape or not np.all(np.isfinite(rail)):
        raise waveform.MeasureError("the rail record is short or not finite")
    index = int(np.argmax(rail))
    span = time[-1] - time[0]
    if time[index] >= time[-1] - LAST_SHARE * span:
        raise waveform.MeasureError(f"the highest rail, {rail[index]:.4f} V at {1e6 * time[index]:.1f} us, "
                                    f"lies in the last tenth of the run, so the peak is not decided")
    return float(rail[index]), float(time[index])


def check_start(case, rail, good, pg):
    """The state at t = 0: reference good and PG high, and the rail where the case needs it."""
    if not good > 0.5 * rail:
        raise waveform.MeasureError(f"{case}: reference good is low at the start ({good:.3f} V, rail {rail:.4f} V)")
    if not pg > 0.5 * rail:
        raise waveform.MeasureError(f"{case}: PG is low at the start ({pg:.3f} V, rail {rail:.4f} V)")
    if case == "hold":
        if abs(rail - HOLD_V) > HOLD_TOLERANCE_V:
            raise waveform.MeasureError(f"hold: the rail starts at {rail:.4f} V, not {HOLD_V} V")
    elif case == "knee":
        low, high = KNEE_RANGE_V
        if not low <= rail <= high:
            raise waveform.MeasureError(f"knee: the rail starts at {rail:.4f} V, off the knee")
    else:
        raise ValueError(f"unknown case {case}")


def balance_index(rail, held_current, voc, resistance):
    """The swept point nearest to where the blocks sink exactly what the feed gives."""
    rail = np.asarray(rail, dtype=float)
    excess = np.asarray(held_current, dtype=float) - (voc - rail) / resistance
    if rail.size < 2 or excess.shape != rail.shape or not np.all(np.isfinite(excess)):
        raise waveform.MeasureError("the knee sweep is short or not finite")
    if excess[0] >= 0:
        raise waveform.MeasureError(f"the blocks sink the feed already at {rail[0]:.3f} V")
    above = np.nonzero(excess >= 0)[0]
    if above.size == 0:
        raise waveform.MeasureError(f"the blocks never sink the feed up to {rail[-1]:.3f} V")
    index = int(above[0])
    return index if abs(excess[index]) <= abs(excess[index - 1]) else index - 1


def knee_nodesets(folder, name, values):
    """Nodesets that put the knee case's operating point on the knee.

    Solved cold, that point fails at slow_cold: gmin and source stepping both fail, and the
    pseudo-transient lands at 0.80 V with the reference stopped. The rail is held through
    10 ohm and swept up across the knee from 1.10 V, where the reference runs, and the swept
    state where the blocks sink the start feed seeds the case.
    """
    low, high, step = KNEE_SWEEP_V
    text = ngspice.fill((ngspice.project_root() / DECK).read_text(), dict(values, v0=low, r0=HOLD_OHM))
    head, marker, _ = text.partition("\n.save ")
    if not marker:
        raise ngspice.SimulationError(f"{DECK} holds no .save line")
    raw = f"{name}_sweep.raw"
    (Path(folder) / raw).unlink(missing_ok=True)
    control = ["", ".save all", ".control", "set filetype=ascii", f"dc vvoc {low} {high} {step}",
               f"write {raw}", ".endc", ".end", ""]
    ngspice.run(head + "\n".join(control), folder, f"{name}_sweep")
    names, kinds, data = loop.read_raw(Path(folder) / raw)
    try:
        held, rail = data[:, names.index("v(voc)")], data[:, names.index("v(vrail)")]
    except ValueError:
        raise ngspice.SimulationError(f"{raw} lacks v(voc) or v(vrail)") from None
    index = balance_index(rail, (held - rail) / HOLD_OHM, values["v0"], values["r0"])
    state = loop.state_at(names, kinds, data[index])
    # KLU cannot take a nodeset on a node that a voltage source drives
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items())
            if node not in ("voc", "rth")]


def step_run(folder, case, store, start, after, code):
    (v0, r0), (v1, r1) = start, after
    stop = STOP_S[store]
    values = {"code": code, "cstore": store, "v0": v0, "r0": r0, "v1": v1, "r1": r1,
              "tstep": STEP_S, "tstop": stop}
    name = f"{case}_{store}"
    lines = knee_nodesets(folder, name, values) if case == "knee" else []
    path = ngspice.run_template(DECK, values, folder, name, DATA, lines=lines)
    time, (rail, good, pg) = ngspice.read_wrdata(path, 3)
    if time[0] != 0 or abs(time[-1] - stop) > 1e-3 * stop:
        raise waveform.MeasureError(f"{name} covers {time[0]:g} to {time[-1]:g} s, not 0 to {stop:g} s")
    check_start(case, rail[0], good[0], pg[0])
    highest, when = peak(time, rail)
    print(f"# {name}: start {rail[0]:.4f} V, peak {highest:.4f} V at {1e6 * when:.2f} us, "
          f"end {rail[-1]:.4f} V", flush=True)
    return rail[0], highest


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/limiter_step"))
    parser.add_argument("--feed-check", action="store_true",
                        help="measure the feed with 300 cycles, the last 200 averaged, as well")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        code = coded.search_code(folder / "trim")
        print(f"trim_code = {code}", flush=True)

        feeds = {}
        for level in LEVELS_DBM:
            found = feed(folder, level, code)
            feeds[level] = found
            name = level_name(level)
            print(f"voc_{name}_v = {found['voc']:.5f}")
            print(f"rout_{name}_kohm = {1e-3 * found['rout']:.4f}")
            print(f"pdel_{name}_uw = {1e6 * found['pdel']:.4f}")
            print(f"ifeed_130_{name}_ua = {1e6 * (found['voc'] - AT_V) / found['rout']:.4f}", flush=True)
            if args.feed_check:
                check = feed(folder / "check", level, code, model_bench.BLOCK_SETTINGS)
                print(f"# {name} over 300 cycles: {check['voc']:.5f} V behind {1e-3 * check['rout']:.4f} kohm, "
                      f"{1e6 * check['pdel']:.4f} uW", flush=True)

        strong = (feeds[-10.0]["voc"], feeds[-10.0]["rout"])
        weak = (feeds[-19.0]["voc"], feeds[-19.0]["rout"])
        starts = {"hold": (HOLD_V, HOLD_OHM), "knee": weak}
        for case, stores in CASES:
            for store in stores:
                rail, highest = step_run(folder, case, store, starts[case], strong, code)
                print(f"{case}_{store}_start_v = {rail:.5f}")
                print(f"{case}_{store}_peak_v = {highest:.5f}", flush=True)
    except (ngspice.SimulationError, waveform.MeasureError, OSError) as exc:
        print(f"# limiter_step failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
