import argparse
import math
import sys

import numpy as np

from harvest import ngspice, waveform

FREQUENCY = 953e6
PORT_OHM = 50.0
COIL_Q = 30.0


def fundamental(time, values, frequency, cycles):
    """Complex peak phasor of the fundamental over the last whole `cycles` of a run."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 8:
        raise waveform.MeasureError("time and values differ in length or hold too few points")
    if not np.all(np.isfinite(values)):
        raise waveform.MeasureError("the waveform holds a value that is not finite")
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0] - 1e-3 / frequency:
        raise waveform.MeasureError("the run is shorter than the cycles asked for")
    start = max(start, time[0])
    omega = 2.0 * math.pi * frequency
    real = waveform.window_mean(time, values * np.cos(omega * time), start, stop)
    imag = waveform.window_mean(time, values * np.sin(omega * time), start, stop)
    return 2.0 * complex(real, -imag)


def solve_lowpass(z_chip, frequency=FREQUENCY, coil_q=COIL_Q, port_ohm=PORT_OHM):
    """Balanced L-match: a coil in each feed and a shunt capacitor across the pins.

    The port sees both coils (each with series resistance omega L / Q) and the pins in
    parallel with the capacitor. Returns (L of each coil, C, share of the available power
    that reaches the pins) for the conjugate match with the larger share.
    """
    omega = 2.0 * math.pi * frequency
    y_chip = 1.0 / complex(z_chip)
    g = y_chip.real
    if g <= 0:
        raise ValueError("the pins must absorb power")
    # with B the total shunt susceptance: 2 omega L = B / |Y|^2 and 2 r + G / |Y|^2 = R_port,
    # so R_port B^2 - B / Q + R_port G^2 - G = 0
    a, b, c = port_ohm, -1.0 / coil_q, port_ohm * g * g - g
    disc = b * b - 4 * a * c
    if disc < 0:
        raise ValueError("no conjugate match exists with this coil Q")
    best = None
    for root in ((-b + math.sqrt(disc)) / (2 * a), (-b - math.sqrt(disc)) / (2 * a)):
        shunt = root - y_chip.imag
        if root <= 0 or shunt < 0:
            continue
        mag2 = g * g + root * root
        inductance = root / (2.0 * omega * mag2)
        share = (g / mag2) / port_ohm
        if best is None or share > best[2]:
            best = (inductance, shunt / omega, share)
    if best is None:
        raise ValueError("the pins' own capacitance exceeds what a low-pass match can use")
    return best


def solve_highpass(z_chip, frequency=FREQUENCY, coil_q=COIL_Q, port_ohm=PORT_OHM):
    """Balanced high-pass L-match: a coil across the pins and a capacitor in each feed.

    The coil's loss is a parallel conductance 1 / (Q omega L). Returns (L, C of each feed
    capacitor, share of the available power that reaches the pins).
    """
    omega = 2.0 * math.pi * frequency
    y_chip = 1.0 / complex(z_chip)
    g, b_chip = y_chip.real, y_chip.imag
    if g <= 0:
        raise ValueError("the pins must absorb power")

    # x is the coil's susceptance magnitude; the port needs Re(1 / Y) = R_port
    def residual(x):
        total = complex(g + x / coil_q, b_chip - x)
        return (1.0 / total).real - port_ohm

    grid = np.geomspace(max(b_chip, 1e-9) * 1.0001, 1e3 * max(g, b_chip), 4000)
    values = [residual(x) for x in grid]
    for low, high, f_low, f_high in zip(grid, grid[1:], values, values[1:]):
        if f_low * f_high <= 0:
            break
    else:
        raise ValueError("no high-pass match exists with this coil Q")
    for _ in range(200):
        mid = 0.5 * (low + high)
        if residual(low) * residual(mid) <= 0:
            high = mid
        else:
            low = mid
    x = 0.5 * (low + high)
    total = complex(g + x / coil_q, b_chip - x)
    reactance = (1.0 / total).imag
    capacitance = 2.0 / (omega * reactance)
    return 1.0 / (omega * x), capacitance, g / (g + x / coil_q)


def highpass_impedance(z_chip, inductance, capacitance, frequency=FREQUENCY, coil_q=COIL_Q):
    """Differential impedance that the port sees through the high-pass match."""
    omega = 2.0 * math.pi * frequency
    y_coil = complex(1.0 / (coil_q * omega * inductance), -1.0 / (omega * inductance))
    return 2.0 / (1j * omega * capacitance) + 1.0 / (1.0 / complex(z_chip) + y_coil)


def input_impedance(z_chip, inductance, capacitance, frequency=FREQUENCY, coil_q=COIL_Q):
    """Differential impedance that the port sees through the match."""
    omega = 2.0 * math.pi * frequency
    coil = complex(omega * inductance / coil_q, omega * inductance)
    return 2.0 * coil + 1.0 / (1.0 / complex(z_chip) + 1j * omega * capacitance)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="wrdata file of an rf_steady run")
    parser.add_argument("--cycles", type=int, default=199)
    args = parser.parse_args(argv)
    time, columns = ngspice.read_wrdata(args.data, 10)
    vp, ip, vn, inn = columns[:4]
    voltage = fundamental(time, vp - vn, FREQUENCY, args.cycles)
    current = fundamental(time, 0.5 * (ip - inn), FREQUENCY, args.cycles)
    z_chip = voltage / current
    y_chip = 1.0 / z_chip
    omega = 2.0 * math.pi * FREQUENCY
    inductance, capacitance, share = solve_lowpass(z_chip)
    print(f"pins: {1 / y_chip.real:.1f} ohm in parallel with {1e12 * y_chip.imag / omega:.4f} pF")
    print(f"low-pass: coil each {1e9 * inductance:.2f} nH, shunt {1e15 * capacitance:.1f} fF, "
          f"share at the pins {100 * share:.1f} %")
    inductance, capacitance, share = solve_highpass(z_chip)
    print(f"high-pass: coil across the pins {1e9 * inductance:.2f} nH, feed capacitors "
          f"{1e15 * capacitance:.1f} fF each, share at the pins {100 * share:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
