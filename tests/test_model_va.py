"""model/harvester.va compiled by OpenVAF and run in ngspice against its own equations."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CARD = dict(p_ref=10e-6, v_ref=1.0, voc_ref=1.8, voc_exp=0.42, rout_ref=55e3, rout_exp=-0.35,
            rin_ref=8e3, rin_p=0.0, rin_v=0.0, cin_ref=0.2e-12, cin_p=0.0, cin_v=0.0,
            ilim_ref=1e-6, v_knee=1.24, v_slope=0.018, i_hk=0.24e-6)


def run(tmp_path, body, card=CARD):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = tmp_path / "harvester.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/harvester.va"), "-o", str(osdi)], check=True,
                   capture_output=True, timeout=120)
    model = ".model hmod harvester " + " ".join(f"{k}={v:g}" for k, v in card.items())
    deck = tmp_path / "deck.sp"
    deck.write_text(f"model test\n{model}\n{body}\n.end\n".replace("OSDI", str(osdi)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE))
    return {k: float(v) for k, v in found.items()}


def test_rail_current_is_clamp_and_housekeeping(tmp_path):
    found = run(tmp_path, """vr vrail 0 1.3
nh 0 0 vrail 0 hmod
.op
.control
pre_osdi OSDI
run
let irail = -i(vr)
print irail
.endc""")
    want = 1e-6 * math.exp((1.3 - 1.24) / 0.018) + 0.24e-6 * math.tanh(1.3 / 0.1)
    assert found["irail"] == pytest.approx(want, rel=0.01)


def test_rf_input_and_rectified_current(tmp_path):
    amplitude = 0.5
    found = run(tmp_path, f"""vin rfp 0 sin(0 {amplitude} 953e6)
vr vrail 0 0.8
nh rfp 0 vrail 0 hmod
.tran 20p 1.5u
.control
pre_osdi OSDI
run
let pinst = -v(rfp) * i(vin)
meas tran pin avg pinst from=1u to=1.5u
meas tran irect avg i(vr) from=1u to=1.5u
.endc""")
    p = amplitude ** 2 / 2 / CARD["rin_ref"]
    assert found["pin"] == pytest.approx(p, rel=0.01)
    x = p / CARD["p_ref"]
    want = (CARD["voc_ref"] * x ** CARD["voc_exp"] - 0.8) / (CARD["rout_ref"] * x ** CARD["rout_exp"])
    want -= CARD["ilim_ref"] * math.exp((0.8 - CARD["v_knee"]) / CARD["v_slope"])
    want -= CARD["i_hk"] * math.tanh(0.8 / 0.1)
    # the holding source takes what the model pushes into the rail
    assert found["irect"] == pytest.approx(want, rel=0.02)
