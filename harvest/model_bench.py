"""Model bench: block runs at the corner, the fit, and the model against the transistors.

1. The trim code that power-good's 27 C search picks at this corner.
2. The rectifier with the rail held by a source, over three source levels and three rail
   voltages below the knee: delivered power, rail current and the pins' resistance and
   capacitance (from the fundamental) over the last 200 of 300 RF cycles.
3. The limiter's I-V from a DC sweep of the rail with no RF, the reference running; its
   first point, at 1.0 V, is the housekeeping current.
4. The fit (harvest/model_fit.py) and the .model card, written to model.card.
5. rf_steady's search on the transistors and on the model at -16 dBm into 100 kohm, and at
   -16 dBm into 30 kohm for the input resistance.

Prints rail_error_pct, model_pce_pct and rin_error_pct, and exits non-zero when a block run,
the fit or a search fails.
"""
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


def rectifier_deck(amplitude, rail, code, data):
    root = ngspice.project_root()
    stop = rf_steady.CYCLES * rf_steady.PERIOD
    start = (rf_steady.CYCLES - rf_steady.MEASURED) * rf_steady.PERIOD
    step = rf_steady.PERIOD / rf_steady.POINTS_PER_CYCLE
    lines = ["model bench: rectifier with the rail held"]
    lines += ngspice.header_lines()
    lines += [
        f".include {root}/netlist/harvester.spice",
        f".param asrc={amplitude:.9g}",
        f".include {root}/benches/rf_port.spice",
        "",
        f"xh rfp rfn vrail pg {' '.join(rf_steady.trim_nets(code))} 0 harvester",
        "cpg pg 0 10f",
        f"vhold vrail 0 {rail:.6g}",
        f".ic v(xh.xcore.xrect.v1)={rail / 3:.6g} v(xh.xcore.xrect.v2)={2 * rail / 3:.6g}",
        ".options method=gear reltol=1e-4",
        ".save v(rfp) v(rfn) i(vsense_p) i(vsense_n) i(vhold)",
        f".tran {step:.9g} {stop:.12g} {start:.12g} {step:.9g}",
        ".control",
        "run",
        f"wrdata {data} v(rfp) i(vsense_p) v(rfn) i(vsense_n) i(vhold)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pins(time, vp, ip, vn, inn):
    """Delivered power and the pins' parallel resistance and capacitance over whole cycles."""
    stop = time[-1]
    start = max(stop - rf_steady.MEASURED * rf_steady.PERIOD, time[0])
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
        raise waveform.MeasureError("the pins do not take power at the fundamental")
    return power, 1.0 / admittance.real, admittance.imag / (2 * math.pi * rf_steady.FREQUENCY)


def rectifier_runs(folder, code):
    """One row a run: p_w, vrail_v, irail_a (into the rail, before housekeeping), rin_ohm, cin_f."""
    rows = []
    for level in LEVELS_DBM:
        amplitude, _ = rf_steady.starting_point(level, 1e6)
        for rail in RAILS_V:
            name = f"rect_{level:+.0f}dbm_{1000 * rail:.0f}mv".replace("+", "p").replace("-", "m")
            ngspice.run(rectifier_deck(amplitude, rail, code, f"{name}.dat"), folder, name)
            time, columns = ngspice.read_wrdata(folder / f"{name}.dat", 5)
            vp, ip, vn, inn, ihold = columns
            power, rin, cin = pins(time, vp, ip, vn, inn)
            stop = time[-1]
            start = max(stop - rf_steady.MEASURED * rf_steady.PERIOD, time[0])
            # the holding source takes what the front end pushes into the rail
            irail = waveform.window_mean(time, ihold, start, stop)
            rows.append((power, rail, irail, rin, cin))
            print(f"# {name}: delivered {1e6 * power:.3f} uW, into the rail {1e6 * irail:.3f} uA, "
                  f"pins {rin:.0f} ohm and {1e15 * cin:.1f} fF", flush=True)
    return rows


def limiter_deck(code, data):
    low, high, step = SWEEP
    nets = " ".join(rf_steady.trim_nets(code))
    lines = ["model bench: limiter I-V with the reference running, no RF"]
    lines += ngspice.header_lines()
    lines += [
        "vsupply supply 0 1.0",
        "rsupply supply vrail 1",
        f"xcore 0 0 vrail ithr ilim good {nets} 0 core",
        "xbias vrail ilim ithr icmp 0 bias",
        f"xpgood vrail ithr icmp {nets} pg good 0 pgood",
        "cpg pg 0 10f",
        ".nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.317 v(xcore.xrect.v1)=0.317",
        ".nodeset v(xcore.xrect.xstage2.a)=0.317 v(xcore.xrect.xstage2.b)=0.633 v(xcore.xrect.v2)=0.633",
        ".nodeset v(xcore.xrect.xstage3.a)=0.633 v(xcore.xrect.xstage3.b)=0.95",
        ".control",
        f"dc vsupply {low:g} {high:g} {step:g}",
        f"wrdata {data} v(vrail) i(vsupply) v(good)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def limiter_run(folder, code):
    """Rail and rail current of the sweep, and the current at IDLE_AT_V."""
    ngspice.run(limiter_deck(code, "limiter.dat"), folder, "limiter", transient_op_ok=True)
    _, columns = ngspice.read_wrdata(folder / "limiter.dat", 3)
    rail, current, good = columns[0], -columns[1], columns[2]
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


def model_deck(card, amplitude, precharge, rload, data):
    stop = rf_steady.CYCLES * rf_steady.PERIOD
    start = (rf_steady.CYCLES - rf_steady.MEASURED) * rf_steady.PERIOD
    step = rf_steady.PERIOD / rf_steady.POINTS_PER_CYCLE
    root = ngspice.project_root()
    lines = ["model bench: the model in rf_steady's deck",
             card,
             f".param asrc={amplitude:.9g}",
             f".include {root}/benches/rf_port.spice",
             "nh rfp rfn vrail 0 hmod",
             f"rload vrail 0 {rload:.6g}",
             "vstore vrail store 0",
             f"cstore store 0 {rf_steady.STORE_F:.6g}",
             f".ic v(vrail)={precharge:.6g} v(store)={precharge:.6g}",
             ".options method=gear reltol=1e-4",
             ".save v(rfp) v(rfn) i(vsense_p) i(vsense_n) v(vrail) i(vstore)"
             " v(port_p) v(port_n) i(vfeed_p) i(vfeed_n)",
             f".tran {step:.9g} {stop:.12g} {start:.12g} {step:.9g}",
             ".control",
             "run",
             f"wrdata {data} v(rfp) i(vsense_p) v(rfn) i(vsense_n) v(vrail) i(vstore)"
             " v(port_p) i(vfeed_p) v(port_n) i(vfeed_n)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def settle_model(folder, card, prf_dbm, rload):
    """rf_steady's search on the model; the converged point, or raise."""
    amplitude, rail = rf_steady.starting_point(prf_dbm, rload)
    runs = []

    def simulate(amplitude, precharge):
        name = f"run{len(runs) + 1}"
        ngspice.run(model_deck(card, amplitude, precharge, rload, f"{name}.dat"), folder, name)
        point = steady.Point(amplitude, precharge, *rf_steady.measure(Path(folder) / f"{name}.dat", rload))
        point.data = f"{name}.dat"
        runs.append(point)
        return point

    point, _ = steady.search(simulate, rf_steady.dbm_to_w(prf_dbm), amplitude, rail)
    return point


def pin_resistance(path):
    time, columns = ngspice.read_wrdata(path, 10)
    vp, ip, vn, inn = columns[:4]
    return pins(time, vp, ip, vn, inn)[1]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        code = coded.search_code(folder / "trim")
        print(f"trim_code = {code}")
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

        results = {}
        for key, (prf, rload) in (("main", MAIN), ("input", INPUT)):
            point, count = rf_steady.settle(folder / f"transistors_{key}", prf, rload, code=code)
            if point is None:
                raise steady.SearchError(f"the transistors' search at {prf} dBm into {rload:g} ohm failed")
            model = settle_model(folder / f"model_{key}", card, prf, rload)
            results[key] = (point, folder / f"transistors_{key}", model, folder / f"model_{key}")
            print(f"# {key}: transistors {point.rest_v:.5f} V in {count} runs, model {model.rest_v:.5f} V", flush=True)
    except (ngspice.SimulationError, waveform.MeasureError, model_fit.FitError, steady.SearchError, OSError) as exc:
        print(f"# model bench failed: {exc}", file=sys.stderr)
        return 1

    point, _, model, _ = results["main"]
    print(f"vrail_transistors_v = {point.rest_v:.5f}")
    print(f"vrail_model_v = {model.rest_v:.5f}")
    print(f"rail_error_pct = {100 * abs(model.rest_v / point.rest_v - 1):.4f}")
    print(f"model_pce_pct = {steady.efficiency_pct(model):.4f}")
    print(f"transistor_pce_pct = {steady.efficiency_pct(point):.4f}")
    point, tr_folder, model, model_folder = results["input"]
    rin_tr = pin_resistance(tr_folder / point.data)
    rin_model = pin_resistance(model_folder / model.data)
    print(f"rin_transistors_ohm = {rin_tr:.1f}")
    print(f"rin_model_ohm = {rin_model:.1f}")
    print(f"rin_error_pct = {100 * abs(rin_model / rin_tr - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
