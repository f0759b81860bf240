from pathlib import Path

import numpy as np
import pytest

from harvest import ngspice, ramp, rf_steady
from harvest.waveform import MeasureError


def write_ramp(path, pg_rise_at, end=40e-6, ramp_end=10e-6, iref=30e-9, good_rise_at=None):
    time = np.linspace(0, end, 4001)
    vrail = np.clip(1.2 * time / ramp_end, 0, 1.2)
    pg = np.where(time >= pg_rise_at, vrail, 0.0)
    vt = 0.36 * (1 - np.exp(-time / 5e-6))
    good_rise_at = pg_rise_at if good_rise_at is None else good_rise_at
    good = np.where(time >= good_rise_at, vrail, 0.0)
    with open(path, "w") as out:
        for row in zip(time, vrail, pg, vt, good):
            out.write(" ".join(f"{time_value:.6e} {value:.6e}" for time_value, value in
                               zip([row[0]] * 5, [row[1], row[2], iref, row[3], row[4]])) + "\n")


def test_ramp_measures_known(tmp_path):
    write_ramp(tmp_path / "r.dat", pg_rise_at=12e-6, good_rise_at=5e-6)
    results = ramp.measure(tmp_path / "r.dat", 10e-6)
    assert results["vrail_at_pg_v"] == pytest.approx(1.2, abs=0.01)
    assert results["tpg_us"] == pytest.approx(2.0, abs=0.05)
    assert results["iref_na"] == pytest.approx(30.0, rel=1e-3)
    assert results["vrail_at_good_v"] == pytest.approx(0.6, abs=0.01)
    assert results["vt_at_good_v"] == pytest.approx(0.36 * (1 - np.exp(-1)), abs=0.002)
    assert results["vt_end_v"] == pytest.approx(0.36, abs=0.001)


def test_ramp_early_pg_is_caught(tmp_path):
    write_ramp(tmp_path / "r.dat", pg_rise_at=5e-6)
    results = ramp.measure(tmp_path / "r.dat", 10e-6)
    assert results["vrail_at_pg_v"] == pytest.approx(0.6, abs=0.01)
    assert results["tpg_us"] == 0.0


def test_ramp_without_pg_prints_no_timing(tmp_path):
    write_ramp(tmp_path / "r.dat", pg_rise_at=1.0, iref=0.5e-9)
    results = ramp.measure(tmp_path / "r.dat", 10e-6)
    assert "tpg_us" not in results and "vrail_at_pg_v" not in results
    assert "vt_at_good_v" not in results and "vrail_at_good_v" not in results
    assert results["iref_na"] == pytest.approx(0.5, rel=1e-3)


def test_ramp_good_below_the_logic_rail_is_not_a_rise(tmp_path):
    # half the rail on GOOD while the rail is under 0.3 V is leakage, not a decision
    write_ramp(tmp_path / "r.dat", pg_rise_at=12e-6, good_rise_at=1e-6)
    results = ramp.measure(tmp_path / "r.dat", 10e-6)
    assert results["vrail_at_good_v"] == pytest.approx(ramp.PG_MIN_RAIL_V, abs=0.01)


def test_ramp_file_without_good_fails(tmp_path):
    time = np.linspace(0, 40e-6, 101)
    with open(tmp_path / "r.dat", "w") as out:
        for t in time:
            out.write(f" {t:.6e} 1.2 {t:.6e} 1.2 {t:.6e} 3e-8\n")
    with pytest.raises(ngspice.SimulationError):
        ramp.measure(tmp_path / "r.dat", 10e-6)


def test_ramp_too_short_fails(tmp_path):
    write_ramp(tmp_path / "r.dat", pg_rise_at=12e-6, end=20e-6)
    with pytest.raises(MeasureError):
        ramp.measure(tmp_path / "r.dat", 10e-6)


def test_slow_ramp_holds_and_length():
    points = ramp.slow_points()["points"]
    holds = [v for (t0, v), (t1, w) in zip(points, points[1:]) if v == w]
    assert holds == [0.6, 0.7, 0.79]
    ramp_time = points[-1][0] - len(holds) * ramp.SLOW_HOLD_S
    assert ramp_time == pytest.approx(10e-3, rel=1e-9)


def write_steady(path, rail=1.0, rload=1e5, drift=0.0, pin_peak=0.4, rin=3200.0, port_peak=0.1):
    period = rf_steady.PERIOD
    time = np.linspace((rf_steady.CYCLES - rf_steady.MEASURED) * period, rf_steady.CYCLES * period, 40001)
    phase = 2 * np.pi * time / period
    vp = 0.5 * pin_peak * np.sin(phase)
    ip = vp / (rin / 2)
    vn, inn = -vp, -ip
    vrail = np.full_like(time, rail)
    istore = np.full_like(time, drift)
    # the port into a 50 ohm differential match, a quarter cycle ahead of the pins
    port_p = 0.5 * port_peak * np.cos(phase)
    port_i = port_p / 25.0
    with open(path, "w") as out:
        for row in zip(time, vp, time, ip, time, vn, time, inn, time, vrail, time, istore,
                       time, port_p, time, port_i, time, -port_p, time, -port_i):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_steady_measure_known(tmp_path):
    write_steady(tmp_path / "s.dat", drift=1e-7)
    delivered, cap, load, output, rail = rf_steady.measure(tmp_path / "s.dat", 1e5)
    assert delivered == pytest.approx(0.4 ** 2 / (2 * 3200.0), rel=2e-3)
    assert cap == pytest.approx(1e-7, rel=1e-6)
    assert load == pytest.approx(1e-5, rel=1e-6)
    # the load's power alone: the capacitor's current is no output
    assert output == pytest.approx(1e-5, rel=1e-6)
    assert rail == pytest.approx(1.0)


def test_port_power_and_available_power(tmp_path):
    write_steady(tmp_path / "s.dat", port_peak=0.1)
    assert rf_steady.port_power(tmp_path / "s.dat") == pytest.approx(0.1 ** 2 / 100.0, rel=2e-3)
    # a matched port takes exactly the available power
    assert rf_steady.available_w(0.2) == pytest.approx(0.1 ** 2 / 100.0, rel=1e-9)
    write_steady(tmp_path / "t.dat", port_peak=0.05)
    assert rf_steady.port_power(tmp_path / "t.dat") == pytest.approx(0.05 ** 2 / 100.0, rel=2e-3)


def test_steady_measure_swapped_sense_gives_negative_power(tmp_path):
    write_steady(tmp_path / "s.dat", pin_peak=-0.4, rin=-3200.0)
    delivered, *_ = rf_steady.measure(tmp_path / "s.dat", 1e5)
    assert delivered < 0


def test_wrdata_errors(tmp_path):
    (tmp_path / "short.dat").write_text(" 0 1 0 2\n 1 1 1\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "short.dat", 2)
    (tmp_path / "one.dat").write_text(" 0 1\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "one.dat", 1)


def test_log_errors_are_fatal():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Warning: Transient op started\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    ngspice.check_log("Doing analysis at TEMP = 27.000000\n")
    assert ngspice.figures("pce_pct = 41.5\nnoise\nx = nan-ish\n") == {"pce_pct": 41.5}


def test_transient_op_allowed_only_when_asked():
    log = "Note: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log)
    ngspice.check_log(log, transient_op_ok=True)
    assert ngspice.transient_ops(log) == 1
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log + "Error: no such vector v(pg)\n", transient_op_ok=True)


def test_coded_deck_sets_its_code(monkeypatch, tmp_path):
    from harvest import coded
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / key).write_text("* empty\n")
        monkeypatch.setenv(key, str(tmp_path / key))
    deck = "title line\n.param code=8\nxh a b harvester\n.end\n"
    text = coded.with_code(deck, 3)
    assert text.splitlines()[0] == "title line"
    assert ".param code=3" in text and ".param code=8" not in text
    assert text.index(".include") < text.index(".param code=3")
    with pytest.raises(ngspice.SimulationError):
        coded.with_code("title\nxh a b harvester\n", 3)
    with pytest.raises(ngspice.SimulationError):
        coded.with_code("title\n.param code=8\n.param code=9\n", 3)


def test_decks_carry_the_parameters_that_their_benches_set():
    root = Path(__file__).resolve().parent.parent
    for name in ("whole.sp", "startup.sp"):
        text = ngspice.fill((root / "benches" / name).read_text(), {"code": 3}, header=False)
        assert ".param code=3" in text
    text = ngspice.fill((root / "benches" / "startup.sp").read_text(), {"hold_us": 0.0}, header=False)
    assert ".param hold_us=0" in text
    values = {"asrc": 0.1, "precharge": 1.19, "load_ohm": 1e5, "code": 8, "points": 40,
              "cycles": 200, "measured": 50}
    text = ngspice.fill((root / "benches" / "rf_steady.sp").read_text(), values, header=False)
    assert ".param precharge=1.19" in text and ".param load_ohm=100000" in text
    assert "trap" in ngspice.set_method(text, "trap")


def test_fill_sets_each_parameter_once():
    text = ngspice.fill("title\n.param a=1\n.param b=2\n", {"a": 0.5, "b": 7}, header=False)
    assert text == "title\n.param a=0.5\n.param b=7\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.fill("title\n.param a=1\n", {"b": 1}, header=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.fill("title\n.param a=1\n.param a=2\n", {"a": 1}, header=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.set_method("title\n.options reltol=1e-4\n", "trap")


# EXTRACTED CORE NAMES

SCHEMATIC_CORE = """.subckt core RFP RFN VRAIL VT ILIM EN TRIM0 TRIM1 TRIM2 TRIM3 VSS
xrect RFP RFN VRAIL VSS rectifier
.ends core
"""
FLAT_CORE = """.subckt core RFP RFN VRAIL VT ILIM EN TRIM0 TRIM1 TRIM2 TRIM3 VSS
X4 xrect_xstage1_b xrect_xstage1_a xrect_v1 xrect_v1 sg13_lv_pmos w=2u l=0.13u
.ends
"""


def test_core_flatness_is_read_from_the_netlist():
    assert not ngspice.core_is_flat(SCHEMATIC_CORE)
    assert ngspice.core_is_flat(FLAT_CORE)
    with pytest.raises(ngspice.SimulationError):
        ngspice.core_is_flat(".subckt bias VRAIL ILIM ITHR ICMP VSS\n.ends\n")


def test_inner_nets_follow_the_extraction():
    deck = ".ic v(xh.xcore.xrect.v1)=0.3 v(xh.xcore.xrect.xstage2.a)=0.4 v(vrail)=0.9\n"
    flat = ngspice.localize(deck, True)
    assert flat == ".ic v(xh.xcore.xrect_v1)=0.3 v(xh.xcore.xrect_xstage2_a)=0.4 v(vrail)=0.9\n"
    assert ngspice.localize(deck, False) == deck
    assert ngspice.localize(".nodeset v(xcore.x0.dt)=0.5\n", True) == ".nodeset v(xcore.x0.dt)=0.5\n"


def test_missing_nodeset_net_voids_a_run():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Warning : Nodeset on non-existent node - xh.xcore.xrect.v1, ignored\n")


def test_recovered_singular_matrix_stands():
    ngspice.check_log("Warning: singular matrix:  check node xh.xcore.xlim_s2_1\n"
                      "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
