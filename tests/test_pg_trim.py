import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from harvest import coded, ngspice, pg_trim
from harvest.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def write_sweep(path, threshold, rising=True):
    low, high, step = pg_trim.SWEEP
    vrail = np.round(np.arange(low, high + step / 2, step), 6)
    if not rising:
        vrail = vrail[::-1]
    pg = np.where(vrail > threshold, vrail, 1e-3)
    with open(path, "w") as out:
        for v, p in zip(vrail, pg):
            out.write(f" {v:.6e}  {v:.6e}  {v:.6e}  {p:.6e}\n")


def nearest(thresholds, target=pg_trim.TARGET_V):
    """The rule that the search must keep: nearest finite threshold, the lower code on a tie."""
    inside = [code for code in sorted(thresholds) if math.isfinite(thresholds[code])]
    return min(inside, key=lambda code: abs(thresholds[code] - target))


def geometric(first, step=1.034):
    return {code: first * step ** code for code in range(16)}


def outside_as_infinite(thresholds):
    low, high, _ = pg_trim.SWEEP
    return {code: -math.inf if value < low else math.inf if value > high else value
            for code, value in thresholds.items()}


# SWEEP THRESHOLDS

def test_sweep_threshold_known(tmp_path):
    write_sweep(tmp_path / "up.dat", 0.9012)
    write_sweep(tmp_path / "down.dat", 0.8213, rising=False)
    assert pg_trim.threshold(tmp_path / "up.dat", True) == pytest.approx(0.9012, abs=1e-3)
    assert pg_trim.threshold(tmp_path / "down.dat", False) == pytest.approx(0.8213, abs=1e-3)


def test_sweep_direction_swapped_fails(tmp_path):
    write_sweep(tmp_path / "up.dat", 0.9)
    with pytest.raises(MeasureError):
        pg_trim.threshold(tmp_path / "up.dat", False)


def test_cut_garbled_and_missing_sweeps_fail(tmp_path):
    with pytest.raises(MeasureError):
        pg_trim.threshold(CASES / "pg_sweep_cut.dat", True)
    with pytest.raises(ngspice.SimulationError):
        pg_trim.threshold(CASES / "pg_sweep_garbled.dat", True)
    with pytest.raises(ngspice.SimulationError):
        pg_trim.threshold(tmp_path / "missing.dat", True)


def test_threshold_above_sweep_fails(tmp_path):
    write_sweep(tmp_path / "never.dat", 1.4)
    with pytest.raises(MeasureError):
        pg_trim.threshold(tmp_path / "never.dat", True)


def test_search_threshold_outside_sweep_is_infinite(tmp_path):
    write_sweep(tmp_path / "high.dat", 1.4)
    write_sweep(tmp_path / "low.dat", 0.3)
    write_sweep(tmp_path / "inside.dat", 0.9512)
    assert pg_trim.search_threshold(tmp_path / "high.dat") == math.inf
    assert pg_trim.search_threshold(tmp_path / "low.dat") == -math.inf
    assert pg_trim.search_threshold(tmp_path / "inside.dat") == pytest.approx(0.9512, abs=1e-3)
    with pytest.raises(MeasureError):
        pg_trim.search_threshold(CASES / "pg_sweep_cut.dat")
    with pytest.raises(ngspice.SimulationError):
        pg_trim.search_threshold(CASES / "pg_sweep_garbled.dat")


# CODE CHOICE

def test_search_picks_nearest_on_either_side():
    below_nearer = {code: 0.78 + 0.03 * code for code in range(16)}
    below_nearer[4] = 0.895
    below_nearer[5] = 0.915
    assert pg_trim.binary_search(below_nearer.get) == 4
    above_nearer = {**below_nearer, 4: 0.875, 5: 0.905}
    assert pg_trim.binary_search(above_nearer.get) == 5
    assert pg_trim.binary_search(geometric(0.70).get) == 8
    assert pg_trim.binary_search(geometric(0.75).get) == 5


def tie_at(lower):
    thresholds = {code: 0.9 + 0.05 * (code - lower - 0.5) for code in range(16)}
    thresholds[lower], thresholds[lower + 1] = 0.875, 0.925
    return thresholds


def test_search_tie_takes_the_lower_code_in_both_paths():
    # 0.875 and 0.925 lie exactly as far from 0.9 in binary floating point
    assert abs(0.875 - 0.9) == abs(0.925 - 0.9)
    assert pg_trim.binary_search(tie_at(7).get) == 7
    assert pg_trim.binary_search(tie_at(8).get) == 8
    # code 0 is reached only by the neighbour's pass, where no code lies below the target
    assert pg_trim.binary_search(tie_at(0).get) == 0
    assert pg_trim.binary_search(tie_at(14).get) == 14


def test_search_sweeps_few_codes_and_the_mid_code_first():
    asked = []

    def threshold_of(code):
        asked.append(code)
        return geometric(0.70)[code]

    pg_trim.binary_search(threshold_of)
    assert asked[0] == pg_trim.MID_CODE
    assert sorted(set(asked)) == [4, 6, 7, 8]
    asked.clear()
    assert pg_trim.binary_search(lambda code: asked.append(code) or 1.0 + 0.01 * code) == 0
    assert sorted(set(asked)) == [0, 1, 2, 4, 8]


def test_search_skips_codes_outside_the_sweep():
    low_end = {code: -math.inf if code < 6 else 0.95 + 0.03 * (code - 6) for code in range(16)}
    assert pg_trim.binary_search(low_end.get) == 6
    high_end = {code: 0.62 + 0.03 * code if code < 9 else math.inf for code in range(16)}
    assert pg_trim.binary_search(high_end.get) == 8
    lonely = {code: -math.inf if code < 15 else 1.2 for code in range(16)}
    assert pg_trim.binary_search(lonely.get) == 15
    for value in (-math.inf, math.inf):
        with pytest.raises(MeasureError):
            pg_trim.binary_search(dict.fromkeys(range(16), value).get)


def test_search_agrees_with_the_nearest_code():
    generator = np.random.default_rng(7)
    for _ in range(400):
        first = generator.uniform(0.40, 1.10)
        step = generator.uniform(1.005, 1.08)
        thresholds = outside_as_infinite(geometric(first, step))
        if not any(math.isfinite(value) for value in thresholds.values()):
            continue
        assert pg_trim.binary_search(thresholds.get) == nearest(thresholds)


# ONE SAMPLE FROM SWEEP FILES

def fake_sample(folder, drift=0.0, offset=0.0, hysteresis=0.08, untrimmed_shift=0.0):
    """Sweep files of one sample with thresholds 0.78 V + 15 mV a code + offset."""
    folder = Path(folder)
    levels = {code: 0.78 + 0.015 * code + offset for code in range(16)}
    chosen = nearest(levels)
    for code in range(16):
        write_sweep(folder / f"search{code}.dat", levels[code])
    for code in pg_trim.SPAN_CODES:
        write_sweep(folder / f"span{code}.dat", levels[code])
    write_sweep(folder / "rise.dat", levels[chosen])
    write_sweep(folder / "fall.dat", levels[chosen] - hysteresis, rising=False)
    write_sweep(folder / "untrimmed.dat", levels[pg_trim.MID_CODE] + untrimmed_shift)
    write_sweep(folder / "last.dat", levels[pg_trim.MID_CODE] + drift)
    return chosen


def test_evaluate_picks_code_and_hysteresis(tmp_path):
    chosen = fake_sample(tmp_path, offset=0.031, untrimmed_shift=0.012)
    results = pg_trim.evaluate(tmp_path, chosen, span=False)
    assert results["trim_code"] == 6
    assert results["vrise_v"] == pytest.approx(0.901, abs=1.5e-3)
    assert results["hyst_mv"] == pytest.approx(80.0, abs=2.0)
    assert results["vrise_untrimmed_v"] == pytest.approx(0.943, abs=1.5e-3)
    assert "trim_span_low_v" not in results


def test_evaluate_fails_when_the_draw_moved(tmp_path):
    chosen = fake_sample(tmp_path, drift=0.002)
    with pytest.raises(MeasureError):
        pg_trim.evaluate(tmp_path, chosen, span=False)


def test_evaluate_fails_when_the_deck_chose_another_code_or_none(tmp_path):
    chosen = fake_sample(tmp_path, offset=0.031)
    with pytest.raises(MeasureError):
        pg_trim.evaluate(tmp_path, chosen + 1, span=False)
    with pytest.raises(ngspice.SimulationError):
        pg_trim.evaluate(tmp_path, None, span=False)


def test_evaluate_fails_on_a_missing_or_garbled_search_sweep(tmp_path):
    chosen = fake_sample(tmp_path)
    shutil.copy(CASES / "pg_sweep_garbled.dat", tmp_path / "search4.dat")
    with pytest.raises(ngspice.SimulationError):
        pg_trim.evaluate(tmp_path, chosen, span=False)
    fake_sample(tmp_path)
    (tmp_path / f"search{pg_trim.MID_CODE}.dat").unlink()
    with pytest.raises(ngspice.SimulationError):
        pg_trim.evaluate(tmp_path, chosen, span=False)


def test_evaluate_fails_on_a_missing_span_sweep(tmp_path):
    chosen = fake_sample(tmp_path)
    (tmp_path / "span13.dat").unlink()
    pg_trim.evaluate(tmp_path, chosen, span=False)
    with pytest.raises(ngspice.SimulationError):
        pg_trim.evaluate(tmp_path, chosen, span=True)


def test_nominal_run_follows_the_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert pg_trim.nominal_run()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert pg_trim.nominal_run()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert not pg_trim.nominal_run()


# TRIM SPAN

def mid_scaled(step=1.034):
    return {code: 0.9 * step ** (code - pg_trim.MID_CODE) for code in range(16)}


def test_trim_span_known():
    low, high = pg_trim.trim_span(mid_scaled())
    assert low == pytest.approx(0.7487, abs=1e-3)
    assert high == pytest.approx(1.1183, abs=1e-3)
    narrow_low, narrow_high = pg_trim.trim_span(mid_scaled(1.017))
    assert (narrow_low, narrow_high) == pytest.approx((0.8203, 1.0039), abs=1e-3)


def test_trim_span_codes_in_either_order():
    falling = {code: 0.9 * 1.034 ** (pg_trim.MID_CODE - code) for code in range(16)}
    low, high = pg_trim.trim_span(falling)
    assert (low, high) == pytest.approx((0.7241, 1.0815), abs=1e-3)


def test_trim_span_needs_the_edge_codes_inside():
    for missing in (1, 2, 8, 13, 14):
        for value in (None, math.inf, -math.inf):
            thresholds = mid_scaled()
            thresholds[missing] = value
            with pytest.raises(MeasureError):
                pg_trim.trim_span(thresholds)


# THE DECK

@pytest.fixture
def empty_corner(monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / key).write_text("* empty\n")
        monkeypatch.setenv(key, str(tmp_path / key))


def test_deck_sets_its_plan_lines(empty_corner):
    text = pg_trim.deck(70.0, span=True)
    assert text.splitlines()[0] == pg_trim.DECK.read_text().splitlines()[0]
    assert text.index(".include") < text.index(".csparam corner_temp=70")
    for line in (".csparam search_temp=27", ".csparam target=0.9", ".csparam sweep_step=0.002",
                 ".csparam span_codes=1", ".csparam search_only=0"):
        assert line in text.splitlines()
    assert ".csparam search_only=1" in pg_trim.deck(27.0, search_only=True)
    assert ".csparam span_codes=0" in pg_trim.deck(27.0)


def test_deck_keeps_one_draw():
    commands = [line.split()[0].lower() for line in pg_trim.DECK.read_text().splitlines() if line.strip()]
    assert "alter" in commands and "option" in commands
    for command in ("reset", "alterparam", "altermod", "source", "run"):
        assert command not in commands


def test_fill_needs_each_line_once(empty_corner):
    with pytest.raises(ngspice.SimulationError):
        pg_trim.fill("title\n.csparam target=0.9\n", {"corner_temp": 27})
    with pytest.raises(ngspice.SimulationError):
        pg_trim.fill("title\n.csparam target=0.9\n.csparam target=0.8\n", {"target": 0.9})


# THE DECK ON A STAND-IN
# The deck's own search runs in ngspice on a stand-in harvester whose PG reads half the rail
# at a threshold set by its trim pins, from a table of the test's own.

def stand_in(thresholds):
    bits = " + ".join(f"{2 ** bit} * (v(trim{bit}) > 0.5 * v(vrail))" for bit in range(4))
    table = " : ".join(f"v(code) < {code + 0.5} ? {thresholds[code]:.6f}" for code in range(15))
    return "\n".join([
        ".subckt harvester rfp rfn vrail pg trim0 trim1 trim2 trim3 vss",
        f"bcode code 0 v = {bits}",
        f"bthreshold threshold 0 v = {table} : {thresholds[15]:.6f}",
        "bpg pg 0 v = 1.5 * v(vrail) - v(threshold)",
        ".ends",
    ])


@pytest.fixture
def stand_in_deck(monkeypatch, empty_corner, tmp_path):
    """A function that points the bench at the stand-in with a threshold table."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(ngspice, "netlist_is_flat", lambda: False)
    text = pg_trim.DECK.read_text()
    if text.count(".include netlist/harvester.spice") != 1:
        pytest.fail("the deck no longer includes the harvester netlist")

    def use(thresholds):
        body = text.replace(".include netlist/harvester.spice", stand_in(thresholds))
        path = tmp_path / "stand_in.sp"
        path.write_text("\n".join(line for line in body.splitlines() if not line.startswith(".nodeset")))
        monkeypatch.setattr(pg_trim, "DECK", path)

    return use


def run_stand_in(folder, span=True, search_only=False):
    return pg_trim.run(folder, "pg_trim", pg_trim.deck(70.0, span=span, search_only=search_only))[1]


def swept(folder):
    return sorted(path.stem for path in Path(folder).glob("*.dat"))


def test_deck_search_on_a_stand_in(stand_in_deck, tmp_path):
    folder = tmp_path / "run"
    thresholds = geometric(0.70)
    stand_in_deck(thresholds)
    deck_code = run_stand_in(folder)
    assert deck_code == 8
    assert swept(folder) == sorted(["search8", "search4", "search6", "search7", "span1", "span2",
                                    "span13", "span14", "rise", "fall", "untrimmed", "last"])
    results = pg_trim.evaluate(folder, deck_code, span=True)
    assert results["trim_code"] == 8
    assert results["vrise_v"] == pytest.approx(thresholds[8], abs=1e-6)
    assert results["vrise_untrimmed_v"] == pytest.approx(thresholds[8], abs=1e-6)
    assert results["repeat_uv"] < 1
    want = pg_trim.trim_span(thresholds)
    assert (results["trim_span_low_v"], results["trim_span_high_v"]) == pytest.approx(want, abs=1e-6)


def test_deck_picks_either_neighbour(stand_in_deck, tmp_path):
    for shift, want in ((0.004, 7), (-0.004, 8)):
        thresholds = {code: 0.885 + shift + 0.03 * (code - 7) for code in range(16)}
        stand_in_deck(thresholds)
        deck_code = run_stand_in(tmp_path / f"run{want}", span=False)
        assert deck_code == want == nearest(thresholds)
        assert pg_trim.evaluate(tmp_path / f"run{want}", deck_code, span=False)["trim_code"] == want


def test_deck_sweeps_code_zero_only_when_every_code_is_high(stand_in_deck, tmp_path):
    stand_in_deck({code: 0.92 + 0.03 * code for code in range(16)})
    assert run_stand_in(tmp_path / "run", search_only=True) == 0
    assert swept(tmp_path / "run") == ["search0", "search1", "search2", "search4", "search8"]


def test_deck_passes_over_codes_outside_the_sweep(stand_in_deck, tmp_path):
    stand_in_deck({code: 0.50 if code < 6 else 0.95 + 0.03 * (code - 6) for code in range(16)})
    assert run_stand_in(tmp_path / "low", search_only=True) == 6
    assert pg_trim.search(tmp_path / "low")[1] == 6
    stand_in_deck({code: 0.62 + 0.03 * code if code < 9 else 1.40 for code in range(16)})
    assert run_stand_in(tmp_path / "high", search_only=True) == 8
    assert pg_trim.search(tmp_path / "high")[1] == 8


def test_deck_without_a_code_inside_fails(stand_in_deck, tmp_path):
    folder = tmp_path / "run"
    stand_in_deck(dict.fromkeys(range(16), 1.40))
    deck_code = run_stand_in(folder, span=False)
    assert deck_code is None
    with pytest.raises(MeasureError):
        pg_trim.evaluate(folder, deck_code, span=False)


def test_search_code_runs_the_search_alone(stand_in_deck, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    thresholds = geometric(0.75)
    stand_in_deck(thresholds)
    stale = folder / "rise.dat"
    write_sweep(stale, 0.9)
    assert coded.search_code(folder) == 5 == nearest(thresholds)
    assert not stale.exists()
    assert swept(folder) == ["search4", "search5", "search6", "search8"]
