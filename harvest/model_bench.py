import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from harvest import coded, model_fit, ngspice, rf_steady, steady, waveform

LEVELS_DBM = (-22.0, -16.0, -10.0)    # delivered-power targets of the rectifier runs
RAILS_V = (0.5, 0.8, 1.1)             # held rails, below the knee
SWEEP = (0.95, 1.35, 0.005)           # limiter sweep, V
MAIN = (-16.0, 100e3)                 # the locked row's point
INPUT = (-16.0, 30e3)                 # the input resistance's point
IDLE_AT_V = 1.0
BLOCK_SETTINGS = (300, 200, 40, "trap")    # the held-rail runs settle slowly at -22 dBm
# The model's power lag starts at zero and the match mismatched, so its own runs settle over
# about 150 cycles, where the transistors' settle within 80; they cost well under a second.
MODEL_SETTINGS = (400, 100, 40, "trap")


def pins(time, vp, ip, vn, inn, measured=None):
    """Delivered power and the pins' parallel resistance and capacitance over whole cycles."""
    start, stop = rf_steady.last_cycles(time, measured)
    power = waveform.window_mean(time, vp * ip + vn * inn, start, stop)
    keep = (time >= start) & (time <= stop)
    t, vd, idiff = time[keep], (vp - vn)[keep], 0.5 * (ip - inn)[keep]
    if len(t) < 100:
        raise waveform.MeasureError("too few points in the window for the fundamental")
    phasor = np.exp(-2j * math.pi * rf_steady.FREQUENCY * t)
    v1 = np.trapezoid(vd * phasor, t)
    i1 = np.trapezoid(idiff * phasor, t)
    if abs(v1) == 0:
        raise waveform.MeasureError("no RF at the pins")
    admittance = i1 / v1
    if admittance.real <= 0:
        raise waveform.NoPowerError("the pins do not take power at the fundamental")
    return power, 1.0 / admittance.real, admittance.imag / (2 * math.pi * rf_steady.FREQUENCY)


def held_rail_run(folder, name, amplitude, hold_v, code, settings=BLOCK_SETTINGS):
    """Delivered power, current into the held rail, and the pins' resistance and capacitance."""
    cycles, measured, points, method = settings
    values = {"asrc": amplitude, "hold_v": hold_v, "code": code, "points": points,
              "cycles": cycles, "measured": measured}
    path = ngspice.run_template("benches/model_rectifier.sp", values, folder, name,
                                "model_rectifier.dat", method=method)
    time, columns = ngspice.read_wrdata(path, 5)
    vp, ip, vn, inn, ihold = columns
    power, rin, cin = pins(time, vp, ip, vn, inn, measured)
    start, stop = rf_steady.last_cycles(time, measured)
    # the holding source takes what the front end pushes into the rail
    irail = waveform.window_mean(time, ihold, start, stop)
    return power, irail, rin, cin


def rectifier_runs(folder, code):
    """One row a run: p_w, vrail_v, irail_a (into the rail, before housekeeping), rin_ohm, cin_f."""
    rows = []
    for level in LEVELS_DBM:
        amplitude, _ = rf_steady.starting_point(level, 1e6)
        for rail in RAILS_V:
            name = f"rect_{level:+.0f}dbm_{1000 * rail:.0f}mv".replace("+", "p").replace("-", "m")
            power, irail, rin, cin = held_rail_run(folder, name, amplitude, rail, code)
            rows.append((power, rail, irail, rin, cin))
            print(f"# {name}: delivered {1e6 * power:.3f} uW, into the rail {1e6 * irail:.3f} uA, "
                  f"pins {rin:.0f} ohm and {1e15 * cin:.1f} fF", flush=True)
    return rows


def limiter_run(folder, code):
    """Rail and rail current of the sweep, and the current at IDLE_AT_V."""
    path = ngspice.run_template("benches/model_limiter.sp", {"code": code}, folder, "limiter",
                                "model_limiter.dat", transient_op_ok=True)
    _, columns = ngspice.read_wrdata(path, 3)
    rail, current, good = columns[0], -columns[1], columns[2]
    low, high, step = SWEEP
    if len(rail) != int(round((high - low) / step)) + 1:
        raise waveform.MeasureError(f"the limiter sweep has {len(rail)} points")
    if np.any(good < 0.5 * rail):
        raise waveform.MeasureError("the reference was not running over the whole sweep")
    if not rail[0] <= IDLE_AT_V <= rail[-1]:
        raise waveform.MeasureError(f"the sweep does not reach {IDLE_AT_V} V")
    idle = float(np.interp(IDLE_AT_V, rail, current))
    print(f"# limiter: {1e6 * idle:.4f} uA at {IDLE_AT_V} V, {1e6 * current[-1]:.2f} uA at {rail[-1]:.3f} V", flush=True)
    return rail, current, idle


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(columns)
        writer.writerows(rows)


def settle_model(folder, card, prf_dbm, rload):
    """rf_steady's search on the model; the converged point, or raise."""
    amplitude, rail = rf_steady.starting_point(prf_dbm, rload)
    cycles, measured, points, method = MODEL_SETTINGS
    runs = []

    def simulate(amplitude, precharge):
        name = f"run{len(runs) + 1}"
        values = {"asrc": amplitude, "precharge": precharge, "load_ohm": rload, "points": points,
                  "cycles": cycles, "measured": measured}
        path = ngspice.run_template("benches/model_rf.sp", values, folder, name, rf_steady.DATA,
                                    lines=card.splitlines(), method=method)
        point = steady.Point(amplitude, precharge, *rf_steady.measure(path, rload, MODEL_SETTINGS))
        point.data = f"{name}.dat"
        runs.append(point)
        return point

    point, _ = steady.search(simulate, rf_steady.dbm_to_w(prf_dbm), amplitude, rail,
                             knee_v=rf_steady.KNEE_START_V)
    return point


def pin_resistance(path, measured=rf_steady.MEASURED):
    time, columns = ngspice.read_wrdata(path, 10)
    vp, ip, vn, inn = columns[:4]
    return pins(time, vp, ip, vn, inn, measured)[1]


def fitted_card(folder, code):
    """Block runs at the corner, the fit, and the .model card, written to model.card."""
    rows = rectifier_runs(folder / "blocks", code)
    rail, current, idle = limiter_run(folder / "blocks", code)
    # the rectifier alone: the held rail's current plus what housekeeping and the clamp took
    rows = [(p, v, i + float(np.interp(v, rail, current, left=idle)), r, c) for p, v, i, r, c in rows]
    write_csv(folder / "rectifier.csv", model_fit.RECTIFIER_COLUMNS, rows)
    write_csv(folder / "limiter.csv", model_fit.LIMITER_COLUMNS,
              [(v, i - idle) for v, i in zip(rail, current)])
    params = model_fit.fit_all(folder / "rectifier.csv", folder / "limiter.csv", idle)
    card = model_fit.model_card(params)
    (folder / "model.card").write_text(card + "\n")
    print("# " + card, flush=True)
    return card


def compare(folder, card, code):
    """The transistors' and the model's searches at the main point and the input point."""
    results = {}
    for key, (prf, rload) in (("main", MAIN), ("input", INPUT)):
        point, count = rf_steady.settle(folder / f"transistors_{key}", prf, rload, code=code)
        if point is None:
            raise steady.SearchError(f"the transistors' search at {prf} dBm into {rload:g} ohm failed")
        model = settle_model(folder / f"model_{key}", card, prf, rload)
        results[key] = (point, folder / f"transistors_{key}", model, folder / f"model_{key}")
        print(f"# {key}: transistors {point.rest_v:.5f} V in {count} runs, model {model.rest_v:.5f} V", flush=True)
    point, _, model, _ = results["main"]
    figures = {
        "vrail_transistors_v": point.rest_v,
        "vrail_model_v": model.rest_v,
        "rail_error_pct": 100 * abs(model.rest_v / point.rest_v - 1),
        "transistor_pce_pct": steady.efficiency_pct(point),
    }
    point, tr_folder, model, model_folder = results["input"]
    rin_tr = pin_resistance(tr_folder / point.data)
    rin_model = pin_resistance(model_folder / model.data, MODEL_SETTINGS[1])
    figures.update(rin_transistors_ohm=rin_tr, rin_model_ohm=rin_model,
                   rin_error_pct=100 * abs(rin_model / rin_tr - 1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true",
                        help="block runs, fit and the model's own PCE, without the transistors' searches")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        code = coded.search_code(folder / "trim")
        print(f"trim_code = {code}")
        card = fitted_card(folder, code)
        if args.fit_only:
            model = settle_model(folder / "model_main", card, *MAIN)
            figures = {"vrail_model_v": model.rest_v, "model_pce_pct": steady.efficiency_pct(model)}
        else:
            figures = compare(folder, card, code)
    except (ngspice.SimulationError, waveform.MeasureError, model_fit.FitError, steady.SearchError, OSError) as exc:
        print(f"# model bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}" if name.endswith("_v") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
