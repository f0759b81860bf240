import numpy as np
import pytest

from harvest import loop, ngspice
from harvest.waveform import MeasureError


def injections(gm, ro, ri, frequency):
    """Both probe runs for a transconductor gm from GC into G, Ro on G and Ri on GC."""
    gm = np.asarray(gm, dtype=complex)
    clamp_v = 1 / (1 + ro * (gm + 1 / ri))
    gate_v = clamp_v - 1
    node = 1 / (1 / ro + gm + 1 / ri)
    branch_i = -node / ri
    zeros = np.zeros_like(gm)
    return (frequency, gate_v, clamp_v, zeros), (frequency, node, node, branch_i)


def test_return_ratio_known_answer_in_both_orders():
    frequency = np.array([1.0, 10.0])
    for ro, ri in ((1e6, 3e5), (3e5, 1e6)):
        voltage_run, current_run = injections(np.full(2, 2e-5), ro, ri, frequency)
        wanted = 2e-5 * ro * ri / (ro + ri)
        assert loop.return_ratio(voltage_run, current_run) == pytest.approx(np.full(2, wanted), rel=1e-9)


def two_pole(frequency, gain=100.0, first=10.0, second=1e3):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 6, 241)
    low, high = 1e2, 1e5
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    wanted = 180 - np.degrees(np.arctan(low / 10.0) + np.arctan(low / 1e3))
    margin, crossing = loop.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(wanted, abs=0.5)
    assert crossing == pytest.approx(low, rel=0.02)


def test_positive_feedback_and_no_crossing_fail():
    frequency = np.logspace(0, 6, 241)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, two_pole(frequency, gain=0.5))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency[::-1], two_pole(frequency[::-1]))


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        loop.read_injection(tmp_path / "missing.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ngspice.SimulationError):
        loop.read_injection(garbled)


CELLS = """.subckt limiter VRAIL ILIM VSS VT EN TRIM0 TRIM1 TRIM2 TRIM3
XM2 G VT CS VRAIL sg13_lv_pmos w=2u l=4u ng=1 m=1
XMC VRAIL G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 m=1
.ends
.subckt other A
XMC A G 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_probe_breaks_only_the_limiter_clamp_gate():
    text = loop.probed_netlist(CELLS)
    assert "XMC VRAIL GC VSS VSS sg13_lv_nmos" in text
    assert "XMC A G 0 0" in text
    assert "XM2 G VT CS" in text
    limiter = text.split(".ends")[0]
    assert "vtian GC G dc 0 ac 0" in limiter
    assert "itian 0 G dc 0 ac 0" in limiter


def test_probe_needs_exactly_one_clamp():
    with pytest.raises(ngspice.SimulationError):
        loop.probed_netlist(CELLS.replace("XMC VRAIL G", "XMD VRAIL G"))
    doubled = CELLS.replace("XMC VRAIL G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 m=1",
                            "XMC VRAIL G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 m=1\nXMC VRAIL G VSS VSS x")
    with pytest.raises(ngspice.SimulationError):
        loop.probed_netlist(doubled)


RAW = """Title: state
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(vrail)\tvoltage
\t2\tv(xcore.xlim.g)\tvoltage
\t3\ti(vfeed)\tcurrent
Values:
 0\t1.0
\t0.86
\t0.0
\t-1e-6
 1\t2.0
\t1.21
\t0.43
\t-5e-6
"""


def test_state_and_point_from_the_sweep(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    names, kinds, data = loop.read_raw(path)
    assert data.shape == (2, 4)
    assert loop.state_at(names, kinds, data[1]) == {"vrail": 1.21, "xcore.xlim.g": 0.43}
    clamp = [0.0, 1e-6, 6e-6, 4e-6, 6e-5]
    assert loop.pick_point(clamp, 5e-6) == 2
    assert loop.pick_point(clamp, 5e-5) == 4
    assert loop.pick_point(clamp, None) == 4
    with pytest.raises(MeasureError):
        loop.pick_point(clamp, 1e-4)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW.replace("\t0.43\n", ""))
    with pytest.raises(ngspice.SimulationError):
        loop.read_raw(path)
    path.write_text(RAW.replace("\t0.43\n", "\tx\n"))
    with pytest.raises(ngspice.SimulationError):
        loop.read_raw(path)
    with pytest.raises(ngspice.SimulationError):
        loop.read_raw(tmp_path / "missing.raw")
