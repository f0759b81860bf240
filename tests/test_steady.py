import math

import pytest
from scipy.optimize import brentq

from harvest.steady import Point, SearchError, _settled, conductance, efficiency_pct, search


def thevenin(open_per_volt=6.0, rout=60e3, rin=3200.0, rload=100e3, clamp=None, rin_per_volt=0.0,
             exponent=2.0):
    """A rectifier as an open-circuit voltage and output resistance, fed through rin."""
    def simulate(amplitude, precharge):
        delivered = (amplitude * 4.0) ** exponent / (2.0 * rin * (1.0 + rin_per_volt * precharge))
        source = (open_per_volt * amplitude - precharge) / rout
        shunt = clamp(precharge) if clamp else 0.0
        load = precharge / rload
        cap = source - load - shunt
        return Point(amplitude, precharge, delivered, cap, load, precharge ** 2 / rload, precharge)
    return simulate


def settled_rail(simulate, amplitude):
    """The true rest point of the model at the given source amplitude."""
    return brentq(lambda v: simulate(amplitude, v).cap_current_a, 0.01, 5.0, xtol=1e-7)


def test_known_steady_state():
    simulate = thevenin()
    target = 25e-6
    point, history = search(simulate, target, amplitude=0.06, precharge=0.5)
    amplitude = math.sqrt(2.0 * 3200.0 * target) / 4.0
    expected = 6.0 * amplitude * 100e3 / (100e3 + 60e3)
    assert abs(point.rail_v - expected) < 0.01 * expected
    assert abs(point.delivered_w / target - 1) <= 0.01
    assert abs(point.cap_current_a / point.load_current_a) <= 0.01
    assert len(history) <= 12


def test_clamped_rail_converges():
    clamp = lambda v: 1e-9 * math.exp((v - 0.9) / 0.035)
    simulate = thevenin(open_per_volt=9.0, rload=1e6, clamp=clamp)
    point, _ = search(simulate, 100e-6, amplitude=0.3, precharge=1.2)
    assert 1.1 < point.rail_v < 1.35
    assert abs(point.rail_v - settled_rail(simulate, point.amplitude)) <= 1.5e-3
    assert abs(point.rail_error_v) <= 1e-3


def test_no_zero_fails():
    # the source always outruns the load, so the pre-charge runs into its ceiling
    simulate = thevenin(open_per_volt=1e4, rout=1e3)
    with pytest.raises(SearchError):
        search(simulate, 25e-6, amplitude=0.06, precharge=0.5)


def test_capped_loop_fails():
    with pytest.raises(SearchError):
        search(thevenin(), 25e-6, amplitude=0.01, precharge=0.2, iterations=1)


def test_bad_inputs_fail():
    with pytest.raises(SearchError):
        search(thevenin(), -1.0, amplitude=0.06, precharge=0.5)
    broken = lambda amplitude, precharge: Point(amplitude, precharge, 0.0, 0.0, 1e-6, 0.0, precharge)
    with pytest.raises(SearchError):
        search(broken, 25e-6, amplitude=0.06, precharge=0.5)


def test_efficiency_is_load_power_at_rest_over_delivered():
    point = Point(0.1, 1.0, 25e-6, 0.0, 1e-5, 1e-5, 1.0, rail_error_v=0.0, rest_v=1.0)
    assert efficiency_pct(point) == pytest.approx(40.0)
    # a rail 10 % below its rest: the load takes 1.21 times its window power at rest
    low = Point(0.1, 0.9, 25e-6, 1e-6, 0.9e-5, 0.81e-5, 0.9, rail_error_v=0.1, rest_v=1.0)
    assert efficiency_pct(low) == pytest.approx(40.0)
    high = Point(0.1, 1.1, 25e-6, -1e-6, 1.1e-5, 1.21e-5, 1.1, rail_error_v=-0.1, rest_v=1.0)
    assert efficiency_pct(high) == pytest.approx(40.0)
    with pytest.raises(SearchError):
        efficiency_pct(Point(0.1, 1.0, 25e-6, 0.0, 1e-5, 1e-5, 1.0))


def test_steep_clamp_converges():
    # a clamp that moves 40 uA in 65 mV, as the limiter does near 1.2 V
    clamp = lambda v: 1e-9 * math.exp((v - 0.95) / 0.0125)
    simulate = thevenin(open_per_volt=11.0, rout=8e3)
    point, history = search(simulate, 25e-6, amplitude=0.11, precharge=1.0)
    assert abs(point.cap_current_a / point.load_current_a) <= 0.01
    assert len(history) <= 16
    steep = thevenin(open_per_volt=11.0, rout=8e3, clamp=clamp)
    point, history = search(steep, 25e-6, amplitude=0.11, precharge=1.0)
    assert 1.0 < point.rail_v < 1.3
    assert abs(point.rail_v - settled_rail(steep, point.amplitude)) <= 1.5e-3
    assert len(history) <= 16


def test_power_that_moves_with_the_rail_converges():
    # input resistance that triples from 0 V to 1 V of rail, as a clamped rectifier's does
    clamp = lambda v: 1e-9 * math.exp((v - 0.95) / 0.0125)
    simulate = thevenin(open_per_volt=20.0, rout=60e3, rload=1e6, clamp=clamp, rin_per_volt=2.0)
    point, history = search(simulate, 6.3e-6, amplitude=0.058, precharge=1.25)
    assert abs(point.delivered_w / 6.3e-6 - 1) <= 0.01
    assert abs(point.rail_v - settled_rail(simulate, point.amplitude)) <= 1.5e-3


def test_steep_power_law_converges():
    # delivered power as the fourth power of the source, as when the rail is clamped
    point, history = search(thevenin(exponent=4.0), 25e-6, amplitude=0.3, precharge=0.5)
    assert abs(point.delivered_w / 25e-6 - 1) <= 0.01
    assert len(history) <= 12


def test_stale_point_does_not_bound_the_bracket():
    # The first run, at half the target power, discharges at the starting pre-charge while
    # the target power still charges there, so it must not bound the bracket from above.
    clamp = lambda v: 1e-9 * math.exp((v - 0.95) / 0.0125)
    simulate = thevenin(open_per_volt=20.0, rout=60e3, rload=1e6, clamp=clamp)
    target = 100e-6
    half = math.sqrt(2.0 * 3200.0 * target / 2.0) / 4.0
    start = 0.5 * (settled_rail(simulate, half) + settled_rail(simulate, half * math.sqrt(2.0)))
    assert simulate(half, start).cap_current_a < 0
    point, history = search(simulate, target, amplitude=half, precharge=start)
    assert abs(point.rail_v - settled_rail(simulate, point.amplitude)) <= 1.5e-3
    assert point.rail_v > start


def test_rail_error_needs_two_precharges():
    # one run alone gives no conductance, so it never counts as settled
    simulate = thevenin()
    amplitude = math.sqrt(2.0 * 3200.0 * 25e-6) / 4.0
    rest = settled_rail(simulate, amplitude)
    point, history = search(simulate, 25e-6, amplitude=amplitude, precharge=rest)
    assert len(history) >= 2
    assert abs(point.rail_error_v) <= 1e-3


def test_bracket_closed_within_noise_settles():
    # runs at one pre-charge whose capacitor current flips sign on noise give no slope, but
    # the rest point lies between them
    noise = iter([-60e-9, 45e-9, -64e-9, 47e-9] * 10)

    def simulate(amplitude, precharge):
        delivered = 100e-6 * (amplitude / 0.2372) ** 4
        cap = 2e-3 * (1.2261 - precharge) + next(noise)
        # the clamp holds the rail itself to within ten microvolts
        return Point(amplitude, precharge, delivered, cap, precharge / 1e6, 1.2e-6, 1.2259)

    point, history = search(simulate, 100e-6, amplitude=0.2372, precharge=1.2261)
    assert abs(point.rail_error_v) <= 1e-3
    assert abs(point.precharge - 1.2261) <= 1e-3


def test_same_sign_runs_give_no_bound():
    def simulate(amplitude, precharge):
        return Point(amplitude, 1.0, 1e-6, 1e-6, 1e-6, 1e-6, 1.0)

    with pytest.raises(SearchError):
        search(simulate, 1e-6, amplitude=0.1, precharge=1.0, iterations=4)


def test_start_above_the_rest_point_backs_off():
    # far above its rest point the rectifier takes power back from the rail
    base = thevenin(open_per_volt=6.0, rload=1e6)

    def simulate(amplitude, precharge):
        point = base(amplitude, precharge)
        if precharge > 12.0 * amplitude:
            point.delivered_w = -abs(point.delivered_w)
        return point

    point, history = search(simulate, 4e-6, amplitude=0.025, precharge=1.22)
    assert point.rail_v < 6.0 * point.amplitude
    assert abs(point.rail_v - settled_rail(base, point.amplitude)) <= 1.5e-3
    assert all(p.delivered_w > 0 for p in history)


def test_no_delivered_power_at_any_precharge_fails():
    def simulate(amplitude, precharge):
        return Point(amplitude, precharge, -1e-6, 0.0, 1e-6, 0.0, precharge)

    with pytest.raises(SearchError, match="every pre-charge"):
        search(simulate, 4e-6, amplitude=0.025, precharge=1.22, iterations=5)


def test_loose_point_does_not_pin_the_precharge():
    from harvest.steady import _next_rail

    target = 6.31e-6
    rail = 1.1896
    loose = Point(0.0805, rail + 4e-6, 5.95e-6, -50e-9, 1.19e-6, 0.0, rail)
    near = [Point(0.0814, rail, 6.31e-6, 200e-9, 1.19e-6, 0.0, rail) for _ in range(3)]
    history = [loose] + near
    nxt = _next_rail(history, near, target, 0.05, 0.15, 0.005, 0.05, 1.6)
    assert abs(nxt - rail) >= 0.005 - 1e-9
    assert nxt > rail


def test_start_that_barely_delivers_backs_off():
    # above its rest point the rail is clamped down and takes almost nothing from the source
    base = thevenin(open_per_volt=6.0, rload=1e6)

    def simulate(amplitude, precharge):
        point = base(amplitude, precharge)
        if precharge > 12.0 * amplitude:
            point.delivered_w *= 0.04
            point.cap_current_a = -100e-6
        return point

    point, history = search(simulate, 4e-6, amplitude=0.025, precharge=1.22)
    assert abs(point.rail_v - settled_rail(base, point.amplitude)) <= 1.5e-3
    assert all(p.precharge <= 12.0 * p.amplitude for p in history)


def test_weak_first_run_keeps_its_precharge():
    # a source too weak to conduct leaves only the load draining the rail, which says
    # nothing about the rest point, so the amplitude moves and the pre-charge stays
    base = thevenin(open_per_volt=6.0, rload=1e6)

    def simulate(amplitude, precharge):
        point = base(amplitude, precharge)
        if point.cap_current_a < -point.load_current_a:
            point.cap_current_a = -point.load_current_a
        return point

    point, history = search(simulate, 4e-6, amplitude=0.005, precharge=0.2)
    assert history[0].precharge == 0.2
    assert history[0].delivered_w < 0.1 * 4e-6
    assert abs(point.rail_v - settled_rail(base, point.amplitude)) <= 1.5e-3


def gate_memory(amplitude, precharge):
    """A rail at -19 dBm into 1 Mohm whose clamp gate keeps its pre-charge state: a run
    pre-charged above the knee sinks the clamp current of its pre-charge while its rail falls
    through the window, as the extracted limiter does at tt."""
    delivered = 12.5e-6 * (amplitude / 0.1) ** 4
    source = 6.3e-6 * (amplitude / 0.1) ** 2
    clamp = lambda v: min(5e-6 * math.exp((v - 1.204) / 0.004), 400e-6)
    cap = source - precharge / 1e6 - clamp(precharge)
    # the window's mean rail moves by the capacitor's charge over 0.2 us into 1 nF
    rail = precharge + cap * 0.2e-6 / 1e-9
    load = rail / 1e6
    return Point(amplitude, precharge, delivered, cap, load, rail * load, rail)


def gate_memory_rest(amplitude):
    return brentq(lambda v: gate_memory(amplitude, v).cap_current_a, 0.5, 1.3, xtol=1e-7)


def test_fallen_run_gives_no_conductance():
    # two runs of the search from 0.80 V at tt, -19 dBm into 1 Mohm (fresh-clone CI run of
    # commit 6524a8d): the second was pre-charged at 1.2163 V and its rail fell to 1.1888 V
    # with the capacitor discharging at 117 uA; the first still charges at 6.2 uA
    charging = Point(0.10033, 1.1859, 12.622e-6, 6205.42e-9, 1187.16e-9, 1.409e-6, 1.1872)
    fallen = Point(0.10008, 1.2163, 12.486e-6, -117265.46e-9, 1188.84e-9, 1.413e-6, 1.1888)
    near = [fallen, charging]
    assert _settled(near, 12.59e-6, 0.01, 1e-3) is None
    # their rails lie 1.6 mV apart, but their pre-charges 30.4 mV, past a chord's span, so
    # only the bracket bounds the error, and by their pre-charges
    assert conductance(charging, near) is None
    assert charging.rail_error_v == pytest.approx(1.2163 - 1.1859, rel=1e-9)
    assert charging.rest_v == pytest.approx(0.5 * (1.2163 + 1.1859), rel=1e-9)


def test_gate_memory_settles_at_rest():
    target = 12.5e-6
    for start in (0.80, 1.10):
        point, history = search(gate_memory, target, amplitude=0.0887, precharge=start)
        rest = gate_memory_rest(point.amplitude)
        assert abs(point.rest_v - rest) <= 1e-3
        # at rest the clamp takes what the load does not, so PCE is the load's share
        assert efficiency_pct(point) == pytest.approx(100 * rest ** 2 / 1e6 / point.delivered_w, rel=5e-3)


def test_clamped_pce_counts_no_capacitor_power():
    # a settled run on a steep clamp still moves microamps through the capacitor; PCE is
    # the load's power at the inferred rest, never the capacitor's power
    clamp = lambda v: 1e-9 * math.exp((v - 0.95) / 0.0125)
    simulate = thevenin(open_per_volt=20.0, rout=60e3, rload=1e6, clamp=clamp)
    point, _ = search(simulate, 100e-6, amplitude=0.25, precharge=1.2)
    rest = settled_rail(simulate, point.amplitude)
    assert efficiency_pct(point) == pytest.approx(100 * rest ** 2 / 1e6 / point.delivered_w, rel=2e-3)


def test_chord_into_the_clamp_bounds_nothing():
    # three runs of the search at tt, -16 dBm into 100 kohm (signoff sim rf_steady at tt,
    # commit 83b76c6): the chord into the clamp read 0.045 mV for the run at the knee, while
    # the chord from the charging run below puts its rest millivolts higher
    below = Point(0.12431, 1.18625, 24.93e-6, 2731.9e-9, 11867.7e-9, 1.408e-6, 1.1868)
    knee = Point(0.12461, 1.20312, 25.02e-6, 520e-9, 12031e-9, 1.448e-6, 1.2031)
    clamped = Point(0.1253, 1.2200, 25.53e-6, -192743e-9, 11733e-9, 1.377e-6, 1.1733)
    for near in ([below, knee, clamped], [clamped, knee, below]):
        g = conductance(knee, near)
        assert g == pytest.approx((2731.9e-9 - 520e-9) / (1.20312 - 1.18625), rel=1e-9)
        assert _settled(near, 25e-6, 0.01, 1e-3) is None
        assert knee.rail_error_v > 3e-3


def test_discharging_run_bounds_by_the_charging_side():
    # a run just above the rest takes its chord from the charging run below, never from a
    # run deeper in the clamp, in either order
    charging = Point(0.2410, 1.2061, 100e-6, 38480e-9, 1214e-9, 1.47e-6, 1.2143)
    above = Point(0.2410, 1.2102, 100e-6, -400e-9, 1212e-9, 1.47e-6, 1.2100)
    deep = Point(0.2410, 1.2131, 100e-6, -27201e-9, 1207e-9, 1.46e-6, 1.2068)
    for near in ([charging, above, deep], [deep, above, charging]):
        g = conductance(above, near)
        assert g == pytest.approx((38480e-9 + 400e-9) / (1.2102 - 1.2061), rel=1e-9)
    assert conductance(charging, [above, deep]) is None


def test_rail_climbs_a_probe_step_at_a_time_above_the_knee():
    # below the knee the chord is shallow and aims a volt past the rest, into the clamp
    clamp = lambda v: 1e-9 * math.exp(min((v - 1.17) / 0.004, 200.0))
    simulate = thevenin(open_per_volt=40.0, rout=200e3, rload=1e6, clamp=clamp)
    point, history = search(simulate, 12.5e-6, amplitude=0.0707, precharge=1.15, knee_v=1.19)
    rest = settled_rail(simulate, point.amplitude)
    assert abs(point.rest_v - rest) <= 1e-3
    assert all(p.precharge <= rest + 0.011 for p in history)
    _, unlimited = search(simulate, 12.5e-6, amplitude=0.0707, precharge=1.15)
    assert max(p.precharge for p in unlimited) > rest + 0.05


def test_weak_loose_run_does_not_bound_the_bracket():
    # three runs of the search at slow_cold, -16 dBm into 100 kohm (signoff sim rf_steady at
    # slow_cold, commit 17961f5): the first, 9 % short of the target power, discharged at
    # 164 nA, which the target power reverses, and it pinned the next runs against 1.19 V
    from harvest.steady import _next_rail

    target = 25.12e-6
    first = Point(0.12338, 1.1900, 22.871e-6, -163.56e-9, 11899.34e-9, 1.416e-6, 1.1899)
    second = Point(0.12931, 1.1775, 26.404e-6, 1831.48e-9, 11776.27e-9, 1.387e-6, 1.1776)
    third = Point(0.12722, 1.1887, 25.120e-6, 1036.20e-9, 11888.00e-9, 1.413e-6, 1.1888)
    history = [first, second, third]
    nxt = _next_rail(history, [third], target, 0.05, 0.15, 0.01, 0.05, 1.6, 1.19)
    assert nxt >= 1.19 + 0.005
