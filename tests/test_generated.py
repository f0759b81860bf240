import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_housekeeping_sheets_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_housekeeping.py"), str(tmp_path)], check=True)
    for name in ("bias.sch", "pgood.sch"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def generator():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import gen_housekeeping
    finally:
        sys.path.pop(0)
    return gen_housekeeping


def test_taps_step_geometrically_and_centre_code_8():
    module = generator()
    ratios = module.tap_ratios(module.DEFAULTS)
    steps = [upper / lower for upper, lower in zip(ratios, ratios[1:])]
    assert steps == [pytest.approx(1.034, rel=1e-9)] * 15
    # rising threshold is V_T over the tap ratio
    assert module.DEFAULTS["vt_nom"] / ratios[8] == pytest.approx(0.90, rel=1e-9)
    assert module.DEFAULTS["vt_nom"] / ratios[0] < 0.9 ** 2 / 1.08
    assert module.DEFAULTS["vt_nom"] / ratios[15] > 0.9 ** 2 / 0.75


def test_reference_good_mirrors_the_threshold_diode_from_the_tap():
    lines = (ROOT / "xschem" / "pgood.sch").read_text().splitlines()

    def labels(name):
        index = next(i for i, line in enumerate(lines) if f"name={name} " in line)
        return " ".join(lines[index + 1:index + 5])

    assert "lab=VG}" in labels("MG") and "lab=ICMP}" in labels("MG")
    assert "lab=VG}" in labels("RTG") and "lab=VD}" in labels("RTG")
    assert "lab=VD}" in labels("MT")


def test_startup_fault_patch_opens_the_start_up_branch(tmp_path):
    copy = tmp_path / "copy"
    (copy / "xschem").mkdir(parents=True)
    shutil.copy(ROOT / "xschem" / "gen_housekeeping.py", copy / "xschem")
    patch = (ROOT / "tests" / "faults" / "startup_open.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    subprocess.run([sys.executable, str(copy / "xschem" / "gen_housekeeping.py"), str(tmp_path / "out")], check=True)
    lines = (tmp_path / "out" / "bias.sch").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if "name=MS1 " in line)
    assert "lab=NCS}" in lines[index + 2] and "lab=NC}" not in " ".join(lines[index + 1:index + 5])
