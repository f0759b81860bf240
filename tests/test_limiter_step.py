import numpy as np
import pytest

from harvest import limiter_step
from harvest.waveform import MeasureError

# a 9.7 V source behind 156 kohm
VOC = 9.7
ROUT = 156e3


def point(rail):
    return rail, (VOC - rail) / ROUT


# THEVENIN FIT

def test_fit_gives_the_source_back():
    voc, rout = limiter_step.thevenin([point(1.00), point(1.15)])
    assert voc == pytest.approx(VOC, rel=1e-9)
    assert rout == pytest.approx(ROUT, rel=1e-9)


def test_fit_takes_the_points_in_either_order():
    forward = limiter_step.thevenin([point(1.00), point(1.15)])
    backward = limiter_step.thevenin([point(1.15), point(1.00)])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_fit_refuses_a_current_out_of_the_rail():
    with pytest.raises(MeasureError):
        limiter_step.thevenin([(1.00, -55e-6), (1.15, -54e-6)])
    with pytest.raises(MeasureError):
        limiter_step.thevenin([(1.00, 55e-6), (1.15, -1e-6)])


def test_fit_refuses_a_current_that_grows_with_the_rail():
    with pytest.raises(MeasureError):
        limiter_step.thevenin([(1.00, 54e-6), (1.15, 55e-6)])
    with pytest.raises(MeasureError):
        limiter_step.thevenin([(1.00, 55e-6), (1.15, 55e-6)])


@pytest.mark.parametrize("points", [
    [],
    [point(1.00)],
    [point(1.00), point(1.15), point(1.20)],
    [point(1.00), (1.15, None)],
    [point(1.00), (1.15, "55u")],
    [point(1.00), (1.15, float("nan"))],
    [point(1.00), point(1.00)],
    None,
])
def test_fit_refuses_garbled_or_missing_points(points):
    with pytest.raises(MeasureError):
        limiter_step.thevenin(points)


# PEAK

def rail_record(peak_at, stop=100e-6, points=1001):
    time = np.linspace(0.0, stop, points)
    rail = 1.2 + 0.15 * np.exp(-((time - peak_at) / (0.05 * stop)) ** 2)
    return time, rail


def test_peak_inside_the_run_is_read():
    time, rail = rail_record(40e-6)
    highest, when = limiter_step.peak(time, rail)
    assert highest == pytest.approx(1.35, abs=1e-6)
    assert when == pytest.approx(40e-6, abs=0.2e-6)


def test_peak_in_the_last_tenth_is_not_decided():
    with pytest.raises(MeasureError):
        limiter_step.peak(*rail_record(95e-6))
    time = np.linspace(0.0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        limiter_step.peak(time, 1.0 + 0.2 * time / time[-1])
    # just before the last tenth
    time, rail = rail_record(88e-6)
    assert limiter_step.peak(time, rail)[1] == pytest.approx(88e-6, abs=0.2e-6)


def test_peak_refuses_a_short_or_broken_record():
    with pytest.raises(MeasureError):
        limiter_step.peak([0.0], [1.2])
    time, rail = rail_record(40e-6)
    rail[500] = np.nan
    with pytest.raises(MeasureError):
        limiter_step.peak(time, rail)
    with pytest.raises(MeasureError):
        limiter_step.peak(time[:-1], rail)


# START STATE

def test_start_state_accepted():
    limiter_step.check_start("hold", 1.0, 0.999, 1.0)
    limiter_step.check_start("hold", 0.996, 0.99, 0.99)
    limiter_step.check_start("knee", 1.205, 1.2, 1.205)


@pytest.mark.parametrize("case, rail, good, pg", [
    ("hold", 1.0, 0.02, 1.0),       # reference not running
    ("hold", 1.0, 1.0, 0.01),       # PG low
    ("hold", 0.91, 0.91, 0.91),     # rail sagged behind the feed
    ("hold", 1.006, 1.0, 1.0),
    ("knee", 1.05, 1.05, 1.05),     # below the knee
    ("knee", 1.35, 1.35, 1.35),
    ("knee", 2.5, 0.0, 0.0),        # reference stopped, rail unbounded
])
def test_start_state_refused(case, rail, good, pg):
    with pytest.raises(MeasureError):
        limiter_step.check_start(case, rail, good, pg)


def test_start_state_of_an_unknown_case_fails():
    with pytest.raises(ValueError):
        limiter_step.check_start("ramp", 1.0, 1.0, 1.0)


# KNEE SEED

def test_balance_point_is_the_nearest_swept_point():
    rail = np.linspace(1.10, 1.30, 201)
    sunk = 1e-6 * np.exp((rail - 1.205) / 0.003)
    index = limiter_step.balance_index(rail, sunk, 2.75, 221e3)
    feed = (2.75 - rail) / 221e3
    assert abs(sunk[index] - feed[index]) == pytest.approx(np.min(np.abs(sunk - feed)))
    with pytest.raises(MeasureError):
        limiter_step.balance_index(rail, np.full_like(rail, 1e-6), 2.75, 221e3)
    with pytest.raises(MeasureError):
        limiter_step.balance_index(rail, sunk + 1e-3, 2.75, 221e3)


# FEED LEVEL

def test_amplitude_steps_follow_the_measured_power_law():
    target = 12.59e-6
    first = limiter_step.next_amplitude(target, [(0.1, 10.0e-6)])
    assert first == pytest.approx(0.1 * np.sqrt(target / 10.0e-6), rel=1e-12)
    # power as the fourth power of the source
    tried = [(0.1, 10.0e-6), (0.11, 10.0e-6 * 1.1 ** 4)]
    assert limiter_step.next_amplitude(target, tried) == pytest.approx(0.1 * (target / 10.0e-6) ** 0.25, rel=1e-9)


# SOURCE BELOW THE RECTIFIER'S THRESHOLD

def test_feed_raises_a_source_that_the_pins_do_not_take(monkeypatch, tmp_path):
    target = 1e-3 * 10 ** (-19 / 10)
    calls = []

    def fake_run(folder, name, amplitude, hold, code, settings=None):
        calls.append((amplitude, hold))
        if amplitude < 0.12:
            raise limiter_step.waveform.NoPowerError("the pins do not take power at the fundamental")
        power = target * (amplitude / 0.14) ** 2
        return power, (VOC - hold) / ROUT

    monkeypatch.setattr(limiter_step, "held_run", fake_run)
    found = limiter_step.feed(tmp_path, -19.0, 8)
    first = calls[0][0]
    assert calls[1] == (pytest.approx(first * np.sqrt(2.0)), 1.15)
    assert found["voc"] == pytest.approx(VOC, rel=1e-9)
    assert found["rout"] == pytest.approx(ROUT, rel=1e-9)
    assert found["pdel"] == pytest.approx(target, rel=0.02)


def test_feed_fails_when_the_pins_never_take_power(monkeypatch, tmp_path):
    def fake_run(*args, **kwargs):
        raise limiter_step.waveform.NoPowerError("the pins do not take power at the fundamental")

    monkeypatch.setattr(limiter_step, "held_run", fake_run)
    with pytest.raises(MeasureError):
        limiter_step.feed(tmp_path, -19.0, 8)
