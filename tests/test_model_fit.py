import math

import numpy as np
import pytest

from harvest import model_fit

TRUE = {"voc_ref": 1.8, "voc_exp": 0.42, "rout_ref": 55e3, "rout_exp": -0.35}


def rectifier_points(params=TRUE):
    p, v = np.meshgrid([2e-6, 5e-6, 10e-6, 25e-6, 50e-6, 100e-6], [0.4, 0.6, 0.8, 1.0, 1.2])
    p, v = p.ravel(), v.ravel()
    x = p / model_fit.P_REF
    i = (params["voc_ref"] * x ** params["voc_exp"] - v) / (params["rout_ref"] * x ** params["rout_exp"])
    return p, v, i


def test_rectifier_parameters_recovered():
    found = model_fit.fit_rectifier(*rectifier_points())
    for key, value in TRUE.items():
        assert found[key] == pytest.approx(value, rel=0.01), key


def test_rectifier_output_resistance_doubled_is_seen():
    doubled = dict(TRUE, rout_ref=2 * TRUE["rout_ref"])
    found = model_fit.fit_rectifier(*rectifier_points(doubled))
    assert found["rout_ref"] == pytest.approx(2 * TRUE["rout_ref"], rel=0.01)
    assert found["voc_ref"] == pytest.approx(TRUE["voc_ref"], rel=0.01)


def test_rectifier_needs_points_that_charge():
    p, v, i = rectifier_points()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier(p, v, -np.abs(i))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier(p[:3], v[:3], i[:3])


def test_power_law_recovered_and_its_sign_kept():
    p, v = np.meshgrid([3e-6, 10e-6, 40e-6], [0.7, 1.0, 1.2])
    p, v = p.ravel(), v.ravel()
    r = 8e3 * (p / model_fit.P_REF) ** -0.2 * (v / model_fit.V_REF) ** 0.6
    ref, a, b = model_fit.fit_power_law(p, v, r, "rin")
    assert (ref, a, b) == (pytest.approx(8e3, rel=0.01), pytest.approx(-0.2, abs=0.002), pytest.approx(0.6, abs=0.006))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_power_law(p, np.ones_like(p), r, "rin")


def test_limiter_knee_and_slope_recovered():
    v = np.linspace(1.0, 1.35, 36)
    i = 1e-6 * np.exp((v - 1.24) / 0.018)
    found = model_fit.fit_limiter(v, i)
    assert found["v_knee"] == pytest.approx(1.24, abs=1e-4)
    assert found["v_slope"] == pytest.approx(0.018, rel=0.01)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_limiter(v, i[::-1])


def write_records(tmp_path):
    p, v, i = rectifier_points()
    r = 8e3 * (p / model_fit.P_REF) ** -0.2
    c = 0.19e-12 * (v / model_fit.V_REF) ** 0.1
    rect = tmp_path / "rectifier.csv"
    rect.write_text("p_w,vrail_v,irail_a,rin_ohm,cin_f\n"
                    + "".join(f"{a},{b},{d},{e},{f}\n" for a, b, d, e, f in zip(p, v, i, r, c)))
    vl = np.linspace(1.0, 1.35, 36)
    lim = tmp_path / "limiter.csv"
    lim.write_text("vrail_v,iclamp_a\n" + "".join(f"{a},{1e-6 * math.exp((a - 1.24) / 0.018)}\n" for a in vl))
    return rect, lim


def test_all_parameters_and_card(tmp_path):
    rect, lim = write_records(tmp_path)
    params = model_fit.fit_all(rect, lim, 0.24e-6)
    assert params["rin_ref"] == pytest.approx(8e3, rel=0.01)
    assert params["rin_p"] == pytest.approx(-0.2, abs=0.002)
    assert params["cin_v"] == pytest.approx(0.1, abs=0.001)
    assert params["i_hk"] == 0.24e-6
    card = model_fit.model_card(params)
    assert card.startswith(".model hmod harvester ")
    assert all(f" {k}=" in card for k in model_fit.PARAMETERS)
    del params["v_slope"]
    with pytest.raises(model_fit.FitError):
        model_fit.model_card(params)


def test_missing_or_garbled_records_fail(tmp_path):
    rect, lim = write_records(tmp_path)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_all(tmp_path / "absent.csv", lim, 0.24e-6)
    lines = rect.read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines[:3] + [lines[3].replace(",", ",x", 1)] + lines[4:]) + "\n")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_all(garbled, lim, 0.24e-6)
    short = tmp_path / "short.csv"
    short.write_text(lines[0].replace(",cin_f", "") + "\n")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_all(short, lim, 0.24e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_all(rect, lim, float("nan"))
