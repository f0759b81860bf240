import argparse
import math
import os
import sys
from pathlib import Path

from harvest import coded, ngspice, steady, waveform

FREQUENCY = 953e6
PERIOD = 1.0 / FREQUENCY
# Chosen by the convergence runs recorded in doc/failures.rst: gear damps the L-match and read
# the pins 3 % low at 40 points a cycle, where trap came within 0.35 % of trap at 160 points
# over 300 cycles, and 120 cycles with the last 40 averaged within 0.04 points of PCE.
CYCLES = 120
MEASURED = 40
POINTS_PER_CYCLE = 40
METHOD = "trap"
SETTINGS = (CYCLES, MEASURED, POINTS_PER_CYCLE, METHOD)
DATA = "rf_steady.dat"
STORE_F = 1e-9
MID_CODE = 8
KNEE_START_V = 1.19
PORT_OHM = 50.0


def dbm_to_w(dbm):
    return 1e-3 * 10.0 ** (dbm / 10.0)


def trim_nets(code):
    """TRIM0 to TRIM3 strapped to the rail or ground for a code."""
    return ["vrail" if (code >> bit) & 1 else "0" for bit in range(4)]


def run_point(folder, name, amplitude, precharge, rload, code=MID_CODE, settings=None,
              port="benches/rf_port.spice"):
    """One run of benches/rf_steady.sp, its waveforms written to NAME.dat; returns that path."""
    cycles, measured, points, method = settings or SETTINGS
    values = {"asrc": amplitude, "precharge": precharge, "load_ohm": rload, "code": code,
              "points": points, "cycles": cycles, "measured": measured}
    deck = "benches/rf_steady.sp"
    if port != "benches/rf_port.spice":
        text = (ngspice.project_root() / deck).read_text()
        deck = Path(folder) / "rf_steady_port.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text.replace(".include benches/rf_port.spice", f".include {port}"))
    return ngspice.run_template(deck, values, folder, name, DATA, method=method)


def available_w(amplitude):
    """Available power of the 50 ohm port for a differential open-circuit peak."""
    return amplitude ** 2 / (8.0 * PORT_OHM)


def port_power(path, measured=None):
    """Mean power leaving the port into the L-match over the measured window."""
    time, columns = ngspice.read_wrdata(path, 10)
    vp, ip, vn, inn = columns[6:10]
    start, stop = last_cycles(time, measured)
    return waveform.window_mean(time, vp * ip + vn * inn, start, stop)


def last_cycles(time, measured=None):
    """Whole cycles back from the run's own last point."""
    measured = MEASURED if measured is None else measured
    stop = time[-1]
    return max(stop - measured * PERIOD, time[0]), stop


def measure(path, rload, settings=None):
    """Delivered power, capacitor and load currents, load power and rail over the window."""
    cycles, measured, _, _ = settings or SETTINGS
    time, columns = ngspice.read_wrdata(path, 10)
    vp, ip, vn, inn, vrail, istore = columns[:6]
    _, stop = waveform.cycles_window(PERIOD, cycles, measured)
    if abs(time[-1] - stop) > 1e-3 * PERIOD:
        raise waveform.MeasureError(f"the run ended at {time[-1]:g} s, not at {stop:g} s")
    start, stop = last_cycles(time, measured)
    if time[0] > start + 1e-3 * PERIOD:
        raise waveform.MeasureError(f"the run kept no data before {time[0]:g} s, inside the window")
    delivered = waveform.window_mean(time, vp * ip + vn * inn, start, stop)
    cap_current = waveform.window_mean(time, istore, start, stop)
    load_power = waveform.window_mean(time, vrail ** 2, start, stop) / rload
    rail = waveform.window_mean(time, vrail, start, stop)
    return delivered, cap_current, rail / rload, load_power, rail


def starting_point(prf_dbm, rload):
    """A first guess of source amplitude and pre-charge.

    The match delivers 51 % of the available power at -19 dBm, 66 % at -16 dBm and 70 % at
    -10 dBm (rf_steady at tt on the extracted core, commit d869376), and 60 % of the
    delivered power reaches the load unless the limiter holds the rail. The pre-charge starts
    below the knee, because a run pre-charged above it starts with the clamp gate of its
    pre-charge and sinks a hundred microamps while its rail falls.
    """
    target = dbm_to_w(prf_dbm)
    share = min(0.70, max(0.30, 0.66 + 0.05 * (prf_dbm + 16.0)))
    amplitude = math.sqrt(8.0 * PORT_OHM * target / share)
    rail = min(KNEE_START_V, math.sqrt(0.6 * target * rload))
    return amplitude, rail


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--prf-dbm", type=float, default=os.environ.get("SIGNOFF_PRF_DBM"))
    parser.add_argument("--rload", type=float, default=os.environ.get("SIGNOFF_RLOAD"))
    parser.add_argument("--precharge", type=float, default=None)
    parser.add_argument("--precharge-pair", type=float, nargs=2, default=None,
                        help="run the search from both pre-charges and print their spread")
    parser.add_argument("--code", type=int, choices=range(16), default=None,
                        help="trim code; by default the code that power-good's search picks at this corner")
    parser.add_argument("--port", default="benches/rf_port.spice",
                        help="port and match file, relative to the project's root")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/rf_steady"))
    args = parser.parse_args(argv)
    if args.prf_dbm is None or args.rload is None:
        parser.error("prf_dbm and rload are needed (SIGNOFF_PRF_DBM, SIGNOFF_RLOAD)")
    folder = Path(args.folder)

    # the limiter's knee follows the trim code, so run at the code this corner is trimmed to
    code = args.code
    if code is None:
        try:
            code = coded.search_code(folder / "trim")
        except (ngspice.SimulationError, waveform.MeasureError, OSError) as exc:
            print(f"# rf_steady failed in the trim search: {exc}", file=sys.stderr)
            return 1
    print(f"trim_code = {code}")
    if args.precharge_pair:
        rails = []
        for index, precharge in enumerate(args.precharge_pair):
            point, count = settle(folder / f"from{index}", args.prf_dbm, args.rload, precharge, code, args.port)
            if point is None:
                return 1
            rails.append(point.rest_v)
            print(f"vrail_from{index}_v = {point.rest_v:.5f}")
        print(f"precharge_spread_mv = {1e3 * abs(rails[0] - rails[1]):.3f}")
        return 0
    point, count = settle(folder, args.prf_dbm, args.rload, args.precharge, code, args.port)
    if point is None:
        return 1
    target = dbm_to_w(args.prf_dbm)
    available = available_w(point.amplitude)
    leaving = port_power(folder / point.data)
    print(f"pce_pct = {steady.efficiency_pct(point):.4f}")
    print(f"vrail_v = {point.rest_v:.5f}")
    print(f"pdel_uw = {1e6 * point.delivered_w:.4f}")
    print(f"pdel_error_pct = {100 * abs(point.power_error(target)):.4f}")
    # The implied rail error takes the chord from the nearest charging run below, the
    # shallow slope, because a chord into the clamp read 0.045 mV at tt where the shallow
    # one read millivolts (harvest/steady.py, conductance).
    print(f"vrail_error_mv = {1e3 * abs(point.rail_error_v):.4f}")
    print(f"delivered_share_pct = {100 * point.delivered_w / available:.3f}")
    print(f"port_share_pct = {100 * leaving / available:.3f}")
    print(f"asrc_v = {point.amplitude:.5f}")
    print(f"runs = {count}")
    return 0


def settle(folder, prf_dbm, rload, precharge=None, code=MID_CODE, port="benches/rf_port.spice"):
    """Run the search; the converged point and the run count, or None on failure."""
    target = dbm_to_w(prf_dbm)
    amplitude, rail = starting_point(prf_dbm, rload)
    if precharge is not None:
        rail = precharge
    runs = []

    def simulate(amplitude, precharge):
        name = f"run{len(runs) + 1}"
        values = measure(run_point(folder, name, amplitude, precharge, rload, code, port=port), rload)
        point = steady.Point(amplitude, precharge, *values)
        point.data = f"{name}.dat"
        runs.append(point)
        print(f"# {name}: asrc {amplitude:.5g} V, pre-charge {precharge:.4f} V, "
              f"delivered {1e6 * point.delivered_w:.3f} uW, cap {1e9 * point.cap_current_a:.2f} nA, "
              f"load {1e9 * point.load_current_a:.2f} nA, rail {point.rail_v:.4f} V", flush=True)
        return point

    try:
        point, _ = steady.search(simulate, target, amplitude, rail, knee_v=KNEE_START_V)
    except (steady.SearchError, waveform.MeasureError, ngspice.SimulationError) as exc:
        print(f"# rf_steady failed: {exc}", file=sys.stderr)
        return None, len(runs)
    return point, len(runs)


if __name__ == "__main__":
    sys.exit(main())
