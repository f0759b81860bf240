import math

import numpy as np
import pytest

from harvest import model_bench, rf_steady, waveform


def pin_waves(r_ohm, c_f, amplitude=0.4, cycles=300, points=40):
    """Pin voltages and currents of a parallel R and C driven differentially."""
    w = 2 * math.pi * rf_steady.FREQUENCY
    t = np.arange(cycles * points + 1) * rf_steady.PERIOD / points
    vd = amplitude * np.sin(w * t)
    idiff = vd / r_ohm + c_f * amplitude * w * np.cos(w * t)
    return t, vd / 2, idiff, -vd / 2, -idiff


def test_pins_give_power_resistance_and_capacitance():
    power, r, c = model_bench.pins(*pin_waves(7.5e3, 0.19e-12))
    assert power == pytest.approx(0.4 ** 2 / 2 / 7.5e3, rel=0.01)
    assert r == pytest.approx(7.5e3, rel=0.01)
    assert c == pytest.approx(0.19e-12, rel=0.01)
    _, r2, _ = model_bench.pins(*pin_waves(15e3, 0.19e-12))
    assert r2 == pytest.approx(15e3, rel=0.01)


def test_pins_refuse_a_source_and_a_short_record():
    t, vp, ip, vn, inn = pin_waves(7.5e3, 0.19e-12)
    with pytest.raises(waveform.MeasureError):
        model_bench.pins(t, vp, -ip, vn, -inn)
    with pytest.raises(waveform.MeasureError):
        model_bench.pins(t[:50], vp[:50], ip[:50], vn[:50], inn[:50])
