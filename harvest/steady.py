import math
from dataclasses import dataclass


class SearchError(RuntimeError):
    pass


@dataclass
class Point:
    """One steady-state run: source amplitude, pre-charge and what came out."""
    amplitude: float
    precharge: float
    delivered_w: float
    cap_current_a: float
    load_current_a: float
    load_w: float                # load power over the window
    rail_v: float                # window mean of the rail
    rail_error_v: float = None   # set by the search once the rail's conductance is known
    rest_v: float = None         # the rail at rest that the search infers, set with rail_error_v

    def power_error(self, target_w):
        return self.delivered_w / target_w - 1.0

    def current_error(self):
        return self.cap_current_a / self.load_current_a


def search(simulate, target_w, amplitude, precharge, tolerance=0.01, rail_tolerance_v=1e-3,
           iterations=20, rail_range=(0.05, 1.6), step_v=0.15, power_window=0.05,
           exponent_range=(1.0, 8.0), probe_v=0.01, knee_v=None):
    """Find the source amplitude and pre-charge at which `target_w` is delivered within
    `tolerance` and the rail error that the capacitor's residual current implies is within
    `rail_tolerance_v`.

    simulate(amplitude, precharge) returns a Point. The amplitude follows the power law of
    the last two runs, because a clamped rail takes power as the fourth power of the source.
    The pre-charge is a bracketed root search on the capacitor current, bounded only by runs
    near the target power. Returns the converged point and every point run, or raises
    SearchError when the count runs out.
    """
    if target_w <= 0 or amplitude <= 0:
        raise SearchError("target power and starting amplitude must be positive")
    low, high = rail_range
    rail = min(max(precharge, low), high)
    exponent = 2.0
    history = []
    backed_off = None
    for _ in range(iterations):
        point = simulate(amplitude, rail)
        above_rest = point.delivered_w <= 0 or (point.delivered_w < 0.1 * target_w
                                                and point.cap_current_a < -2 * point.load_current_a)
        if above_rest and not history and rail > low:
            # A pre-charge well above the rest point takes almost no power from the source, or
            # feeds it back. Such a run says nothing about the power law, so it stays out of
            # the history and the next run starts lower.
            backed_off = point
            rail = max(low, rail - step_v)
            continue
        history.append(point)
        if point.delivered_w <= 0:
            raise SearchError(f"delivered power is {point.delivered_w:g} W, not positive")
        if point.load_current_a <= 0:
            raise SearchError("load current is not positive")

        near = [p for p in history if abs(p.power_error(target_w)) <= power_window]
        best = _settled(near, target_w, tolerance, rail_tolerance_v)
        if best is not None:
            return best, history

        exponent = _power_law(history, exponent, exponent_range)
        amplitude = point.amplitude * (target_w / point.delivered_w) ** (1.0 / exponent)
        rail = _next_rail(history, near, target_w, power_window, step_v, probe_v, low, high, knee_v)
    if not history:
        raise SearchError(f"delivered power is {backed_off.delivered_w:g} W at every pre-charge "
                          f"down to {rail:g} V")
    last = history[-1]
    implied = "unknown" if last.rail_error_v is None else f"{1e3 * last.rail_error_v:.2f} mV"
    raise SearchError(f"no steady state within {iterations} runs: power error "
                      f"{100 * last.power_error(target_w):.2f} %, implied rail error {implied}")


def conductance(point, others, span_v=0.02):
    """Rail conductance at the point's pre-charge for its rail error, or None.

    The chord runs to the nearest charging run within span_v below the point. Near the knee
    the capacitor current is concave in the pre-charge, so this chord never understates the
    distance to the rest, where a chord into the clamp does. The slope is taken against the
    pre-charge, never the window's mean rail, because a run pre-charged above the knee keeps
    the clamp gate of its pre-charge while its rail falls.
    """
    best = None
    for other in others:
        gap = point.precharge - other.precharge
        if other is point or gap < 1e-5 or gap > span_v or other.cap_current_a <= 0:
            continue
        if best is None or gap < point.precharge - best.precharge:
            best = other
    if best is None:
        return None
    slope = -(point.cap_current_a - best.cap_current_a) / (point.precharge - best.precharge)
    return slope if slope > 0 else None


def nearest_slope(point, others, span_v=0.02):
    """Rail conductance from the nearest other pre-charge within span_v, for the next step."""
    best = None
    for other in others:
        gap = abs(other.precharge - point.precharge)
        if other is point or gap < 1e-5 or gap > span_v:
            continue
        if best is None or gap < abs(best.precharge - point.precharge):
            best = other
    if best is None:
        return None
    slope = -(point.cap_current_a - best.cap_current_a) / (point.precharge - best.precharge)
    return slope if slope > 0 else None


def _settled(near, target_w, tolerance, rail_tolerance_v):
    """The near point with the smallest rail error bound that meets both tests, or None."""
    found = None
    for point in near:
        bounds = []
        g = conductance(point, near)
        if g is not None:
            error = point.cap_current_a / g
            bounds.append((abs(error), error, point.precharge + error))
        bracket = _bracket_bound(point, near)
        if bracket is not None:
            bounds.append((bracket[0], bracket[0], bracket[1]))
        if not bounds:
            continue
        _, point.rail_error_v, point.rest_v = min(bounds, key=lambda bound: bound[0])
        if abs(point.power_error(target_w)) > tolerance:
            continue
        if abs(point.rail_error_v) > rail_tolerance_v:
            continue
        if found is None or abs(point.rail_error_v) < abs(found.rail_error_v):
            found = point
    return found


def _bracket_bound(point, near):
    """Bound on the point's rail error and the rest it implies, from the nearest near run
    whose capacitor current has the other sign, or None.

    The rest lies between the two, so their distance bounds the error where they lie too
    close for a slope, as they do once a bracket closes within ngspice's noise.
    """
    others = [other for other in near
              if other is not point and other.cap_current_a * point.cap_current_a < 0]
    if not others:
        return None
    other = min(others, key=lambda o: max(abs(o.precharge - point.precharge), abs(o.rail_v - point.rail_v)))
    bound = max(abs(other.precharge - point.precharge), abs(other.rail_v - point.rail_v))
    return bound, 0.5 * (point.precharge + other.precharge)


def _power_law(history, exponent, exponent_range):
    """Exponent of delivered power on source amplitude from the last two runs."""
    if len(history) < 2:
        return exponent
    a, b = history[-2], history[-1]
    ratio = b.amplitude / a.amplitude
    # the rail moves delivered power too, so only runs at nearly one rail give the law
    if abs(math.log(ratio)) < 1e-3 or abs(b.rail_v - a.rail_v) > 0.02:
        return exponent
    estimate = math.log(b.delivered_w / a.delivered_w) / math.log(ratio)
    lowest, highest = exponent_range
    if not lowest <= estimate <= highest:
        return exponent
    return estimate


def _bracket(near, history):
    """A pre-charge inside the sign change of the capacitor current, or None.

    The current is concave there, so the rest lies above the chord's root and below the root
    of the shallow chord from the charging side. The two can lie orders of magnitude apart
    against the clamp, so the guess is their geometric mean, measured from the charging end.
    """
    charging = [p for p in near if p.cap_current_a > 0]
    discharging = [p for p in near if p.cap_current_a < 0]
    if not (charging and discharging):
        return None
    below = max(charging, key=lambda p: p.precharge)
    above = min(discharging, key=lambda p: p.precharge)
    if below.precharge >= above.precharge:
        return None
    width = above.precharge - below.precharge
    f_below, f_above = below.cap_current_a, above.cap_current_a
    # an end kept for two runs in a row means the guess is creeping from the other side, as
    # it does against the clamp's exponential, so bisect instead
    recent = history[-2:]
    if below not in recent or above not in recent:
        return below.precharge + 0.5 * width
    secant = below.precharge + width * f_below / (f_below - f_above)
    g = conductance(below, near)
    if g is None:
        guess = secant
    else:
        shallow = min(below.precharge + f_below / g, above.precharge)
        guess = below.precharge + math.sqrt((secant - below.precharge) * (shallow - below.precharge))
    margin = 0.1 * width
    return min(max(guess, below.precharge + margin), above.precharge - margin)


def _next_rail(history, near, target_w, power_window, step_v, probe_v, low, high, knee_v=None):
    """The next pre-charge, from points run near the target power only.

    A point run far from the target power settles elsewhere, so it never bounds the bracket.
    """
    point = history[-1]
    # points within a looser window bound the bracket only where the near ones do not
    loose = [p for p in history if abs(p.power_error(target_w)) <= 4 * power_window]
    # and a loose run bounds it only where the target power could not flip its capacitor
    # current, which moves at most by the change in delivered power over the rail
    bounding = [p for p in loose if p in near
                or abs(p.cap_current_a) > abs(p.power_error(target_w)) * p.delivered_w / p.rail_v]
    for usable in (near, bounding):
        bracket = _bracket(usable, history)
        if bracket is None:
            continue
        if usable is bounding and abs(bracket - point.precharge) < 1e-5:
            # a loose point can pin the bracket onto the last pre-charge, where no near run
            # gives a slope or a bound, so the rail steps off it instead
            break
        return bracket
    if point not in loose:
        # far from the target power the rail's rest point is unknown, so the rail is held
        # while the amplitude moves, which also gives the power law
        return point.precharge
    usable = near if point in near else [point]
    g = nearest_slope(point, usable)
    if g is not None:
        step = point.cap_current_a / g
    else:
        # no slope near the target yet: the load's own conductance twice over, and never
        # less than a probe step, so that the next run gives a slope
        step = point.current_error() * point.precharge / 2
        if abs(step) < probe_v:
            step = math.copysign(probe_v, point.cap_current_a)
    if step <= 0 and not any(p.cap_current_a > 0 for p in usable):
        # a chord between discharging runs understates the distance to the rest, so the
        # step aims past the rest to land a run on its charging side
        step -= max(0.25 * abs(step), 5e-4)
    step = max(-step_v, min(step_v, step))
    if knee_v is not None and step > probe_v and point.precharge + step > knee_v:
        # a chord from below the knee aims far past it, into the clamp, where a run keeps the
        # gate of its pre-charge and gives the bracket a far end, so above the knee the rail
        # climbs a probe step at a time
        step = max(probe_v, knee_v - point.precharge)
    rail = min(max(point.precharge + step, low), high)
    if abs(rail - point.precharge) < 1e-9:
        raise SearchError(f"the pre-charge is pinned at the end of {low:g} to {high:g} V")
    return rail


def efficiency_pct(point):
    """PCE at the rail's rest: the load's power scaled from the window's rail to the rest
    that the search inferred.

    The capacitor's power is never counted as output, because on a clamped rail the clamp,
    not the load, takes that current at rest.
    """
    if point.rest_v is None:
        raise SearchError("the point has no inferred rest rail")
    if point.delivered_w <= 0 or point.rail_v <= 0:
        raise SearchError("delivered power and rail must be positive")
    return 100.0 * point.load_w * (point.rest_v / point.rail_v) ** 2 / point.delivered_w
