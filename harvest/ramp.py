import argparse
import os
import sys
from pathlib import Path

import numpy as np

from harvest import ngspice, pg_trim, rf_steady, waveform

# drain current of the beta multiplier's diode-connected NMOS
IREF_VECTOR = "@n.xh.xbias.xmn1.nsg13_lv_nmos[ids]"
VECTORS = ("v(vrail)", "v(pg)", IREF_VECTOR, "v(xh.ithr)", "v(xh.good)")
TOP_V = 1.2
FAST = {"points": [(0.0, 0.0), (10e-6, TOP_V)], "hold": 30e-6, "step": 20e-9}
SLOW_RATE = TOP_V / 10e-3
SLOW_HOLDS = (0.6, 0.7, 0.79)
SLOW_HOLD_S = 0.5e-3
# Below about 0.3 V no gate on this kit reads a level from the rail, and PG and GOOD then sit
# at about half of it between leakage currents. Either counts as asserted only above this rail.
PG_MIN_RAIL_V = 0.3
IREF_AFTER_S = 20e-6


def slow_points():
    """A 10 ms ramp to the top, held for a while at each hold voltage on the way."""
    points = [(0.0, 0.0)]
    time, level = 0.0, 0.0
    for hold in SLOW_HOLDS + (TOP_V,):
        time += (hold - level) / SLOW_RATE
        points.append((time, hold))
        if hold != TOP_V:
            time += SLOW_HOLD_S
            points.append((time, hold))
        level = hold
    return {"points": points, "hold": 30e-6, "step": 2e-6}


def deck(profile, code, data="ramp.dat"):
    root = ngspice.project_root()
    points = profile["points"]
    end = points[-1][0]
    stop = end + profile["hold"]
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    lines = ["ramp of the rail with no RF"] + ngspice.header_lines()
    lines += [
        f".include {root}/netlist/harvester.spice",
        "",
        "* rail ramp through 100 ohm, RF pins at DC",
        f"vsupply supply 0 pwl({pwl})",
        "rsupply supply vrail 100",
        f"xh 0 0 vrail pg {' '.join(rf_steady.trim_nets(code))} 0 harvester",
        "cpg pg 0 10f",
        "* a 10 mV imbalance a stage stands in for the noise that resolves the stage latches",
        *pg_trim.latch_lines(0.03, command=".ic"),
        ".options method=gear reltol=1e-4",
        f".save {' '.join(VECTORS)}",
        f".tran {profile['step']:.6g} {stop:.9g} 0 {profile['step']:.6g} uic",
        ".control",
        "run",
        f"wrdata {data} {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", end


def reads_high(signal, vrail):
    return (signal > 0.5 * vrail) & (vrail > PG_MIN_RAIL_V)


def measure(path, ramp_end):
    """Rail at PG's first rise, PG's last rise after the ramp's end, I_ref after it, and V_T
    and the rail at the first rise of reference-good."""
    time, (vrail, pg, iref, vt, good) = ngspice.read_wrdata(path, len(VECTORS))
    if time[-1] < ramp_end + IREF_AFTER_S:
        raise waveform.MeasureError("the run ended before the reference was sampled")
    high = reads_high(pg, vrail)
    results = {"iref_na": 1e9 * abs(float(np.interp(ramp_end + IREF_AFTER_S, time, iref)))}
    if high.any():
        first = int(np.argmax(high))
        results["vrail_at_pg_v"] = float(vrail[first])
        if high[-1]:
            low_indices = np.flatnonzero(~high)
            settle = time[low_indices[-1] + 1] if low_indices.size else time[0]
            results["tpg_us"] = 1e6 * max(0.0, settle - ramp_end)
    good_high = reads_high(good, vrail)
    if good_high.any():
        first = int(np.argmax(good_high))
        results["vt_at_good_v"] = float(vt[first])
        results["vrail_at_good_v"] = float(vrail[first])
    results["vt_end_v"] = float(vt[-1])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", action="store_true")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/ramp"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        code = pg_trim.search_code(folder)
        text, ramp_end = deck(slow_points() if args.slow else FAST, code)
        ngspice.run(text, folder, "ramp")
        results = measure(folder / "ramp.dat", ramp_end)
    except (ngspice.SimulationError, waveform.MeasureError) as exc:
        print(f"# ramp failed: {exc}", file=sys.stderr)
        return 1
    results["trim_code"] = code
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    missing = {"vrail_at_pg_v", "tpg_us"} - set(results)
    if missing:
        print(f"# power-good did not settle high: no {' or '.join(sorted(missing))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
