import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

from harvest import ngspice, rf_steady, waveform


def one(folder, name, amplitude, precharge, rload, code, settings):
    began = time.monotonic()
    path = rf_steady.run_point(folder, name, amplitude, precharge, rload, code, settings)
    delivered, cap, load_a, load_w, rail = rf_steady.measure(path, rload, settings)
    rows = len(ngspice.read_wrdata(path, 10)[0])
    return name, settings, delivered, cap, load_w, rail, time.monotonic() - began, rows


def parse_setting(text):
    cycles, measured, points, method = text.split(":")
    return int(cycles), int(measured), int(points), method


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--asrc", type=float, required=True)
    parser.add_argument("--precharge", type=float, required=True)
    parser.add_argument("--rload", type=float, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--slope-step", type=float, default=0.002,
                        help="second pre-charge above the first, for the rail's conductance")
    parser.add_argument("--reference", type=parse_setting, required=True)
    parser.add_argument("--setting", type=parse_setting, action="append", required=True,
                        help="CYCLES:MEASURED:POINTS:METHOD")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/convergence")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    jobs = [("reference", args.reference, args.precharge),
            ("slope", args.reference, args.precharge + args.slope_step)]
    jobs += [(f"run{index}", setting, args.precharge) for index, setting in enumerate(args.setting, 1)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(one, folder, name, args.asrc, pre, args.rload, args.code, setting)
                   for name, setting, pre in jobs]
        for future in futures:
            try:
                found = future.result()
            except (ngspice.SimulationError, waveform.MeasureError) as exc:
                print(f"# failed: {exc}", file=sys.stderr)
                return 1
            results[found[0]] = found

    ref, slope = results["reference"], results["slope"]
    conductance = -(slope[3] - ref[3]) / args.slope_step
    print(f"# asrc {args.asrc} V, pre-charge {args.precharge} V, load {args.rload:g} ohm, code {args.code}")
    print(f"# rail conductance {1e3 * conductance:.4f} mS from the reference setting at +{1e3 * args.slope_step:g} mV")
    print("setting            delivered_uw  pce_raw_pct  cap_na     rail_v    dp_pct   dpce_pts  drail_mv  seconds  rows")
    for name, setting, delivered, cap, load_w, rail, seconds, rows in results.values():
        if name == "slope":
            continue
        pce = 100 * load_w / delivered
        label = ":".join(str(part) for part in setting)
        print(f"{label:<18} {1e6 * delivered:12.4f} {pce:12.4f} {1e9 * cap:10.2f} {rail:9.5f} "
              f"{100 * (delivered / ref[2] - 1):8.3f} {pce - 100 * ref[4] / ref[2]:9.4f} "
              f"{1e3 * (cap - ref[3]) / conductance:9.4f} {seconds:8.1f} {rows:6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
