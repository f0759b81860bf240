import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "xschem" / "gen_limiter.py"


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_limiter", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def resistances(text):
    """Divider segments of a sheet as {name: (plus, minus, ohm)}, rebuilt from length and bends."""
    load_generator()
    housekeeping = sys.modules["gen_housekeeping"]
    lines = text.splitlines()
    found = {}
    for number, line in enumerate(lines):
        match = re.search(r"name=(R\w+) w=0\.5e-6 l=([0-9.]+)e-6 .* b=(\d+)", line)
        if not match:
            continue
        name, length, bends = match.group(1), float(match.group(2)), int(match.group(3))
        plus = re.search(r"lab=(\w+)", lines[number + 1]).group(1)
        minus = re.search(r"lab=(\w+)", lines[number + 2]).group(1)
        ohm = ((length * (bends + 1) + housekeeping.RHIGH_BEND_UM * bends) * housekeeping.RHIGH_PER_UM
               + housekeeping.RHIGH_HEAD)
        found[name] = (plus, minus, ohm)
    return found


def tap_ratio(found, code):
    """Tap T<code> over the rail, walking the string from the bottom."""
    total = sum(ohm for _, _, ohm in found.values())
    below = found["RBOT"][2] + sum(found[f"RS{k}"][2] for k in range(code + 1, 16))
    return below / total


def test_sheet_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], check=True)
    assert (tmp_path / "limiter.sch").read_text() == (ROOT / "xschem" / "limiter.sch").read_text()


def test_taps_follow_the_trim_law():
    generator = load_generator()
    found = resistances((ROOT / "xschem" / "limiter.sch").read_text())
    vt_nom = generator.DEFAULTS["vt_nom"]
    for code in (0, 8, 15):
        wanted = vt_nom / 1.17 * 1.034 ** (8 - code)
        assert tap_ratio(found, code) == pytest.approx(wanted, rel=1e-3), code
    # a higher code must give a smaller tap and so a higher knee
    assert tap_ratio(found, 9) < tap_ratio(found, 8)
    assert tap_ratio(found, 8) / tap_ratio(found, 9) == pytest.approx(1.034, rel=1e-3)


def test_ports_are_those_of_the_core():
    text = (ROOT / "xschem" / "limiter.sch").read_text()
    ports = re.findall(r"iopin\.sym\} \S+ \S+ 0 0 \{name=p\d+ lab=(\w+)\}", text)
    assert ports == ["VRAIL", "ILIM", "VSS", "VT", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]


def test_a_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params.json"
    params.write_text("{step: 1.034")
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(params)], capture_output=True)
    assert run.returncode != 0
    assert not (tmp_path / "limiter.sch").exists()
