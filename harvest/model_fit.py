import csv
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

P_REF = 10e-6
V_REF = 1.0
I_KNEE = 1e-6

RECTIFIER_COLUMNS = ("p_w", "vrail_v", "irail_a", "rin_ohm", "cin_f")
LIMITER_COLUMNS = ("vrail_v", "iclamp_a")

PARAMETERS = ("p_ref", "v_ref", "voc_ref", "voc_exp", "rout_ref", "rout_exp", "rin_ref", "rin_p",
              "rin_v", "cin_ref", "cin_p", "cin_v", "ilim_ref", "v_knee", "v_slope", "i_hk")


class FitError(Exception):
    pass


def read_table(path, columns):
    """Rows of a CSV block record as float arrays by column; any missing, empty or
    unparsable value fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such block record")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None:
            raise FitError(f"{path}: empty")
        absent = [c for c in columns if c not in reader.fieldnames]
        if absent:
            raise FitError(f"{path}: no column {', '.join(absent)}")
        values = {c: [] for c in columns}
        for number, row in enumerate(reader, start=2):
            for c in columns:
                try:
                    value = float(row[c])
                except (TypeError, ValueError):
                    raise FitError(f"{path}, line {number}: {c} is {row[c]!r}") from None
                if not math.isfinite(value):
                    raise FitError(f"{path}, line {number}: {c} is {value}")
                values[c].append(value)
    if not values[columns[0]]:
        raise FitError(f"{path}: no rows")
    return {c: np.array(v) for c, v in values.items()}


def fit_rectifier(p_w, vrail_v, irail_a):
    """voc_ref, voc_exp, rout_ref, rout_exp from rail currents with the rail held.

    Only points that charge the rail (I > 0) carry the Thevenin source; at least two rail
    voltages at each of two powers are needed for four parameters.
    """
    p, v, i = (np.asarray(x, dtype=float) for x in (p_w, vrail_v, irail_a))
    keep = (i > 0) & (p > 0)
    if keep.sum() < 4:
        raise FitError(f"{int(keep.sum())} charging points, at least 4 are needed")
    p, v, i = p[keep], v[keep], i[keep]
    if np.ptp(np.log(p)) < 0.1 or np.ptp(v) <= 0:
        raise FitError("the points must span both power and rail voltage")
    x = np.log(p / P_REF)
    # start from the best linear fit over a grid of the two exponents
    start = _rectifier_start(x, v, i)
    scale = np.median(i)

    def residual(q):
        voc = math.exp(q[0]) * np.exp(q[1] * x)
        rout = math.exp(q[2]) * np.exp(q[3] * x)
        return ((voc - v) / rout - i) / scale

    found = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise FitError(f"rectifier fit did not converge: {found.message}")
    q = found.x
    return {"voc_ref": math.exp(q[0]), "voc_exp": q[1], "rout_ref": math.exp(q[2]), "rout_exp": q[3]}


def _rectifier_start(x, v, i):
    """A start for the rectifier fit, with no grouping of the points by power.

    Written as I = a0 (P / p_ref)^alpha - b0 (P / p_ref)^beta V, with x = ln(P / p_ref), the
    current is linear in a0 and b0 for given exponents. A least-squares fit at each point of a
    grid over alpha and beta keeps the best pair with a0 and b0 positive.
    """
    best = None
    for alpha in np.arange(-1.0, 2.0001, 0.05):
        for beta in np.arange(-1.5, 1.5001, 0.05):
            a = np.column_stack([np.exp(alpha * x), -np.exp(beta * x) * v])
            (a0, b0), *_ = np.linalg.lstsq(a, i, rcond=None)
            if a0 <= 0 or b0 <= 0:
                continue
            error = np.sum((a @ np.array([a0, b0]) - i) ** 2)
            if best is None or error < best[0]:
                best = (error, a0, b0, alpha, beta)
    if best is None:
        raise FitError("no start: the rail current does not fall as the rail rises")
    _, a0, b0, alpha, beta = best
    # V_oc = a / b and R_out = 1 / b
    return [math.log(a0 / b0), alpha - beta, -math.log(b0), -beta]


def fit_power_law(p_w, vrail_v, value, name):
    """ref, p exponent and v exponent of value = ref (P / p_ref)^a (V / v_ref)^b."""
    p, v, y = (np.asarray(x, dtype=float) for x in (p_w, vrail_v, value))
    if len(y) < 3 or np.any(p <= 0) or np.any(v <= 0) or np.any(y <= 0):
        raise FitError(f"{name}: at least 3 points, all positive, are needed")
    a = np.column_stack([np.ones_like(p), np.log(p / P_REF), np.log(v / V_REF)])
    if np.linalg.matrix_rank(a) < 3:
        raise FitError(f"{name}: the points must span both power and rail voltage")
    (c0, c1, c2), *_ = np.linalg.lstsq(a, np.log(y), rcond=None)
    return math.exp(c0), c1, c2


def fit_limiter(vrail_v, iclamp_a, i_min=I_KNEE, i_max=200e-6):
    """v_knee (rail at 1 uA) and v_slope (volts per e-fold) from the clamp's I-V between
    i_min and i_max, where it is exponential."""
    v, i = np.asarray(vrail_v, dtype=float), np.asarray(iclamp_a, dtype=float)
    keep = (i >= i_min) & (i <= i_max)
    if keep.sum() < 3:
        raise FitError(f"limiter: {int(keep.sum())} points between {i_min:g} and {i_max:g} A")
    slope, offset = np.polyfit(v[keep], np.log(i[keep]), 1)
    if slope <= 0:
        raise FitError("limiter: the clamp current does not grow with the rail")
    return {"ilim_ref": I_KNEE, "v_knee": (math.log(I_KNEE) - offset) / slope, "v_slope": 1.0 / slope}


def fit_all(rectifier_csv, limiter_csv, idle_a):
    """Every parameter of the model from the block records of one corner."""
    rect = read_table(rectifier_csv, RECTIFIER_COLUMNS)
    lim = read_table(limiter_csv, LIMITER_COLUMNS)
    if not (isinstance(idle_a, float) and math.isfinite(idle_a) and idle_a >= 0):
        raise FitError(f"idle current {idle_a!r} is not a current")
    params = {"p_ref": P_REF, "v_ref": V_REF, "i_hk": idle_a}
    params.update(fit_rectifier(rect["p_w"], rect["vrail_v"], rect["irail_a"]))
    for key, column in (("rin", "rin_ohm"), ("cin", "cin_f")):
        ref, ap, av = fit_power_law(rect["p_w"], rect["vrail_v"], rect[column], column)
        params.update({f"{key}_ref": ref, f"{key}_p": ap, f"{key}_v": av})
    params.update(fit_limiter(lim["vrail_v"], lim["iclamp_a"]))
    return params


def model_card(params, name="hmod"):
    """The .model line for model/harvester.va; every parameter must be there."""
    absent = [k for k in PARAMETERS if k not in params]
    if absent:
        raise FitError(f"no value for {', '.join(absent)}")
    bad = [k for k in PARAMETERS if not math.isfinite(params[k])]
    if bad:
        raise FitError(f"not finite: {', '.join(bad)}")
    return f".model {name} harvester " + " ".join(f"{k}={params[k]:.8g}" for k in PARAMETERS)
