import math

import numpy as np
import pytest

from harvest import waveform
from harvest.match import FREQUENCY, fundamental, input_impedance, solve_lowpass


def parallel(r, c):
    return 1.0 / (1.0 / r + 2j * math.pi * FREQUENCY * c)


def test_match_gives_fifty_ohm():
    z = parallel(8300.0, 0.132e-12)
    inductance, capacitance, share = solve_lowpass(z)
    assert input_impedance(z, inductance, capacitance) == pytest.approx(50.0 + 0j, abs=1e-6)
    assert 0 < share < 1


def test_share_is_the_coil_loss():
    # the pins take what the two coil resistances leave of the port's 50 ohm
    z = parallel(8300.0, 0.132e-12)
    inductance, capacitance, share = solve_lowpass(z)
    coil_ohm = 2 * 2 * math.pi * FREQUENCY * inductance / 30.0
    assert share == pytest.approx(1.0 - coil_ohm / 50.0, rel=1e-9)
    assert 0.6 < share < 0.72


def test_lower_resistance_passes_more():
    low = solve_lowpass(parallel(1000.0, 0.1e-12))[2]
    high = solve_lowpass(parallel(8000.0, 0.1e-12))[2]
    assert low > high


def test_fundamental_of_known_sine():
    time = np.linspace(0, 20 / FREQUENCY, 801)
    values = 0.3 + 0.2 * np.cos(2 * math.pi * FREQUENCY * time - 0.5)
    phasor = fundamental(time, values, FREQUENCY, 10)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=1e-3)


def test_short_or_broken_waveform_fails():
    time = np.linspace(0, 5 / FREQUENCY, 201)
    with pytest.raises(waveform.MeasureError):
        fundamental(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 10)
    values = np.sin(2 * math.pi * FREQUENCY * time)
    values[10] = np.nan
    with pytest.raises(waveform.MeasureError):
        fundamental(time, values, FREQUENCY, 2)


def test_capacitive_pins_beyond_the_match_fail():
    with pytest.raises(ValueError):
        solve_lowpass(parallel(8300.0, 5e-12))


def test_highpass_gives_fifty_ohm_and_passes_less():
    from harvest.match import highpass_impedance, solve_highpass
    z = parallel(7570.0, 0.1307e-12)
    inductance, capacitance, share = solve_highpass(z)
    assert highpass_impedance(z, inductance, capacitance) == pytest.approx(50.0 + 0j, abs=1e-6)
    assert share < solve_lowpass(z)[2]
    assert 0.5 < share < 0.65
