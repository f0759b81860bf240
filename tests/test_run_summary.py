import pytest

from harvest import run_summary

CONFIG = """include = "limits.toml"

[library]
cells = ["core", "bias", "pgood"]

[[cell]]
name = "core"
layout = "build/core.gds"

[[bench]]
name = "rf_steady"
command = "python3 -m harvest.rf_steady"
cell = ["core", "bias", "pgood"]
"""

LIMITS = """[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[spec]]
name = "pce_m16dbm"
figure = "rf_steady.pce_pct"
at = { prf_dbm = -16, rload = 100000 }
min = 35

[[spec]]
name = "pce_m16dbm_stretch"
figure = "rf_steady.pce_pct"
at = { prf_dbm = -16, rload = 100000 }
min = 45
stretch = true
corners = ["tt"]

[[spec]]
name = "rail_m10dbm"
figure = "rf_steady.vrail_v"
at = { prf_dbm = -10, rload = 1000000 }
max = 1.3

[[spec]]
name = "rail_m16dbm_1mohm"
figure = "rf_steady.vrail_v"
at = { prf_dbm = -16, rload = "1meg" }
min = 0.95

[[spec]]
name = "rail_cold"
figure = "rf_steady.vrail_v"
at = { prf_dbm = -16, rload = "100k" }
max = 1.25
corners = ["slow_cold"]

[[spec]]
name = "match_port_share"
figure = "rf_steady.port_share_pct"
at = { prf_dbm = -16, rload = 100000 }
min = 90
corners = ["tt"]

[[spec]]
name = "match_delivered_share"
figure = "rf_steady.delivered_share_pct"
at = { prf_dbm = [-19, -16], rload = 100000 }
min = 90
corners = ["tt"]
"""

FIGURES = ("rf_steady tt prf_dbm=-16.0 rload=100000.0: trim_code=8, pce_pct=57.845, vrail_v=1.2031, "
           "icap_error_pct=4.2904, delivered_share_pct=64.457, port_share_pct=99.577, runs=6")

LOG = FIGURES + """
row pce_m16dbm, met on the schematic: 57.8449 % (at least 35) at tt prf_dbm=-16.0 rload=100000.0
row pce_m16dbm_stretch, missed on the schematic: 57.8449 % (at least 45) at tt prf_dbm=-16.0 rload=100000.0
row rail_m10dbm, met on the schematic: 1.20308 V (at most 1.3) at tt prf_dbm=-16.0 rload=100000.0
row rail_m16dbm_1mohm, missed on the schematic: 1.20308 V (at least 2.5) at tt prf_dbm=-16.0 rload=100000.0
row rail_cold, met on the schematic: 1.20308 V (at most 1.25) at tt prf_dbm=-16.0 rload=100000.0
row match_port_share, met on the schematic: 99.577 % (at least 90) at tt prf_dbm=-16.0 rload=100000.0
row match_delivered_share, missed on the schematic: 64.457 % (at least 90) at tt prf_dbm=-16.0 rload=100000.0
Not a sign-off. Schematic of bias, pgood; runs in build/signoff/harvest.sim.rf_steady/spec
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "harvest.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    return tmp_path


def line_of(text, words):
    return next(line for line in text.splitlines() if line.startswith(words)).split()


def test_figures_with_their_units_limits_and_judgements(project):
    text = run_summary.summary(LOG, "harvest.toml", sim_status=1)
    assert text.splitlines()[0] == "rf_steady at corner tt, -16 dBm delivered at the rectifier pins, 100 kohm load"
    assert text.splitlines()[1] == "Blocks: core extracted, bias and pgood schematic, from harvest.toml"
    assert line_of(text, "PCE")[-7:] == ["57.845", "%", "pce_m16dbm", "at", "least", "35", "met"]
    assert line_of(text, " " * 20) == ["pce_m16dbm_stretch", "at", "least", "45", "missed", "(stretch)"]
    assert line_of(text, "Available power delivered")[-7:] == ["64.457", "%", "match_delivered_share", "at", "least", "90", "missed"]
    assert line_of(text, "Available power that leaves")[-7:] == ["99.577", "%", "match_port_share", "at", "least", "90", "met"]
    assert line_of(text, "Trim code") == ["Trim", "code", "from", "the", "27", "C", "search", "8"]
    assert line_of(text, "Rail") == ["Rail", "1.2031", "V"]
    assert line_of(text, "Transient runs") == ["Transient", "runs", "of", "the", "search", "6"]
    assert "icap" not in text and "4.2904" not in text
    notes = " ".join(text.split())
    assert "signoff sim exited with status 1" in notes and "Here match_delivered_share missed." in notes


def test_rows_at_other_conditions_or_corners_are_not_shown(project):
    text = run_summary.summary(LOG, "harvest.toml")
    for hidden in ("rail_m10dbm", "rail_m16dbm_1mohm", "rail_cold", "1.3", "2.5", "1.25"):
        assert hidden not in text
    assert "status" not in text
    cold = run_summary.summary(LOG.replace("rf_steady tt", "rf_steady slow_cold"), "harvest.toml")
    assert line_of(cold, "Rail")[-5:] == ["rail_cold", "at", "most", "1.25", "met"]
    assert "pce_m16dbm_stretch" not in cold and "match_port_share" not in cold
    assert "rail_m16dbm_1mohm" not in cold


def test_main_prints_a_run_with_figures_and_exits_0(project, capsys):
    (project / "make_run.log").write_text(LOG)
    assert run_summary.main(["make_run.log", "--config", "harvest.toml", "--sim-status", "1"]) == 0
    assert "match_delivered_share" in capsys.readouterr().out


def test_missing_log_fails(project, capsys):
    assert run_summary.main(["absent.log", "--config", "harvest.toml"]) == 1
    assert "absent.log" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", [
    LOG.replace("vrail_v=1.2031", "vrail_v=high"),
    LOG.replace("vrail_v=1.2031", "vrail_v 1.2031"),
    LOG.replace("row match_port_share, met on the schematic: 99.577 %", "row match_port_share, fine: 99.577 %"),
    LOG.replace("(at least 90) at tt prf_dbm=-16.0 rload=100000.0\nNot", "(at least 9"),
    LOG.replace("Schematic of bias, pgood", "Schematic of bias"),
    LOG.replace("Not a sign-off.", "Nothing"),
    LOG.replace("row match_port_share", "row match_port_sharing"),
    "\n".join(line for line in LOG.splitlines() if not line.startswith("row match_port_share")),
    LOG + FIGURES.replace(" tt ", " fast_hot ") + "\n",
])
def test_garbled_log_fails(project, garbled):
    with pytest.raises(run_summary.SummaryError):
        run_summary.summary(garbled, "harvest.toml")
    (project / "make_run.log").write_text(garbled)
    assert run_summary.main(["make_run.log", "--config", "harvest.toml"]) == 1


@pytest.mark.parametrize("empty", [
    "rf_steady tt prf_dbm=-16.0 rload=100000.0: no line 'name = number' was printed\n"
    "Not a sign-off. Schematic of bias, pgood; runs in build/signoff/harvest.sim.rf_steady/spec\n",
    "rf_steady tt prf_dbm=-16.0 rload=100000.0: the command exited 1; see build/run.log\n"
    "Not a sign-off. Schematic of bias, pgood; runs in build/signoff/harvest.sim.rf_steady/spec\n",
    "Traceback (most recent call last):\nValueError: no configuration\n",
    "",
])
def test_log_with_no_figures_fails(project, empty, capsys):
    with pytest.raises(run_summary.SummaryError):
        run_summary.summary(empty, "harvest.toml")
    (project / "make_run.log").write_text(empty)
    assert run_summary.main(["make_run.log", "--config", "harvest.toml", "--sim-status", "1"]) == 1
    assert capsys.readouterr().out == ""


def test_conditions_compare_as_numbers():
    assert run_summary.number("100k") == 100000.0 and run_summary.number("1meg") == 1e6
    assert run_summary.number("1n") == pytest.approx(1e-9) and run_summary.number(-16) == -16.0
    assert run_summary.same("100000.0", 100000) and not run_summary.same("100000.0", 1000000)
    assert not run_summary.same("100000.0", 200000) and not run_summary.same(200000, "100000.0")
    assert run_summary.same("1n", "1e-9") and not run_summary.same("1n", "1p")


def test_row_whose_figure_the_run_did_not_print(project):
    log = LOG.replace(", delivered_share_pct=64.457", "").replace(
        "row match_delivered_share, missed on the schematic: 64.457 % (at least 90) at tt prf_dbm=-16.0 rload=100000.0",
        "row match_delivered_share, not measured: rf_steady printed no delivered_share_pct")
    text = run_summary.summary(log, "harvest.toml", sim_status=1)
    assert line_of(text, "Available power delivered")[5:] == ["pins", "none", "%", "match_delivered_share", "not", "measured"]
    assert "Here" not in text
