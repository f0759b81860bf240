import pytest

from harvest import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -16 dBm | at least 35 | 56.159 | % | tt | 56.159 | 59.815 | met on the schematic |
| Model rail | at most 5 |  | % |  |  |  | not measured |
"""


def test_rows_and_sources(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    text = results.markdown(tmp_path / "table.md", "CI run")
    assert "| PCE at -16 dBm | at least 35 | 56.159 | % | tt | schematic | met |" in text
    assert "| Model rail | at most 5 | none | % | none | none | not measured |" in text
    assert text.endswith("Figures from CI run.")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE.replace("| 56.159 | % | tt |", "| 56.159 |"))
    with pytest.raises(ValueError):
        results.rows(tmp_path / "table.md")
    (tmp_path / "empty.md").write_text("no table\n")
    with pytest.raises(ValueError):
        results.rows(tmp_path / "empty.md")


def test_rst_table(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    text = results.rst(tmp_path / "table.md", "CI run")
    assert "   * - PCE at -16 dBm\n     - at least 35\n     - 56.159\n     - %\n     - tt\n     - schematic\n     - met" in text
    assert "     - none\n     - none\n     - not measured" in text
    doc = tmp_path / "crossings.rst"
    doc.write_text("Crossings\n=========\n\n.. results start\n\nold\n\n.. results end\n\nafter\n")
    assert results.main(["--table", str(tmp_path / "table.md"), "--run", "CI run", "--readme", str(doc)]) == 0
    written = doc.read_text()
    assert "old" not in written and "56.159" in written and written.endswith("after\n")


CONFIG = """include = "limits.toml"

[library]
cells = ["core", "bias"]

[[cell]]
name = "core"
layout = "build/core.gds"

[[bench]]
name = "rf_steady"
cell = ["core", "bias"]

[[bench]]
name = "pg_trim"
cell = ["bias"]
"""

LIMITS = """[[spec]]
name = "pce"
figure = "rf_steady.pce_pct"
about = "PCE at -16 dBm"

[[spec]]
name = "pg"
figure = "pg_trim.vrise_v"
about = "PG threshold"
"""

TWO_ROWS = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -16 dBm | at least 35 | 56.159 | % | tt | 56.159 | 59.815 | met on the schematic |
| PG threshold | at least 0.85 | 0.9 | V | tt | 0.9 | 0.9 | met on the schematic |
"""


def test_sources_name_the_extracted_and_schematic_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "harvest.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "table.md").write_text(TWO_ROWS)
    sources = results.cell_sources("harvest.toml")
    assert sources == {"PCE at -16 dBm": "core extracted, bias schematic", "PG threshold": "bias schematic"}
    text = results.markdown("table.md", "CI run", sources)
    assert "| tt | core extracted, bias schematic | met |" in text
    assert "| tt | bias schematic | met |" in text


def test_sources_fail_on_an_unknown_row_or_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "harvest.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS.replace("pg_trim.vrise_v", "ramp.vrise_v"))
    (tmp_path / "table.md").write_text(TWO_ROWS)
    assert "PG threshold" not in results.cell_sources("harvest.toml")
    with pytest.raises(ValueError):
        results.markdown("table.md", "CI run", results.cell_sources("harvest.toml"))
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "table.md").write_text(TWO_ROWS.replace("| PG threshold |", "| PG rise |"))
    with pytest.raises(ValueError):
        results.markdown("table.md", "CI run", results.cell_sources("harvest.toml"))
    (tmp_path / "README.md").write_text("<!-- results start -->\n<!-- results end -->\n")
    assert results.main(["--table", "table.md", "--run", "r", "--config", "missing.toml"]) == 1
    assert results.main(["--table", "table.md", "--run", "r", "--config", "harvest.toml"]) == 1


DECK_CONFIG = """[library]
cells = ["core", "bias", "pgood"]

[[cell]]
name = "core"
layout = "build/core.gds"

[[bench]]
name = "latch"
deck = "latch.sp"

[[bench]]
name = "idle"
deck = "idle.sp"

[[spec]]
name = "latch_resolve"
figure = "latch.resolve_us"
about = "Latch resolves"

[[spec]]
name = "idle_current"
figure = "idle.irail_ua"
about = "Idle current"
"""

LATCH_DECK = """latch leaving its symmetric point
* xpgood in a comment is no instance
XCORE 0 0 vrail vt ilim vrail 0 0 0 0 0 CORE
xcw ilim 0 cparasitic c=15f
.control
run
.endc
.end
"""

# the top comes in through an include, one instance runs over a continuation line, and a
# subcircuit that is never placed holds pgood
TOP = """.subckt top vrail ilim
xcore 0 0 vrail ithr ilim good 0 0 0 vrail 0 core
xbias vrail ilim ithr icmp 0
+ bias
.ends top
.subckt spare vrail
xpgood vrail ithr icmp 0 0 0 vrail pg good 0 pgood
.ends spare
"""

IDLE_DECK = """idle rail current
.include top.spice
xtop vrail ilim top
.end
"""

DECK_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Latch resolves | at most 1 | 0.21 | us | fast_hot | 0.21 | 0.21 | met |
| Idle current | at most 0.5 | 0.24 | uA | tt | 0.24 | 0.24 | met on the schematic |
"""


def write_deck_project(tmp_path, latch=LATCH_DECK, top=TOP):
    (tmp_path / "harvest.toml").write_text(DECK_CONFIG)
    (tmp_path / "latch.sp").write_text(latch)
    (tmp_path / "idle.sp").write_text(IDLE_DECK)
    if top is not None:
        (tmp_path / "top.spice").write_text(top)
    (tmp_path / "table.md").write_text(DECK_TABLE)


def test_deck_sources_come_from_the_cells_the_deck_instantiates(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_deck_project(tmp_path)
    assert results.deck_cells("latch.sp", ["core", "bias", "pgood"]) == ["core"]
    assert results.deck_cells("idle.sp", ["core", "bias", "pgood"]) == ["core", "bias"]
    sources = results.cell_sources("harvest.toml")
    assert sources == {"Latch resolves": "core extracted", "Idle current": "core extracted, bias schematic"}
    text = results.markdown("table.md", "CI run", sources)
    assert "| fast_hot | core extracted | met |" in text
    assert "| tt | core extracted, bias schematic | met |" in text


def test_drawn_cells_read_the_library_layout_too():
    data = {"library": [{"cells": ["core", "bias"], "layout": "build/all.gds"}], "cell": [{"name": "bias"}]}
    assert results.drawn_cells(data) == {"core", "bias"}
    data = {"library": [{"cells": ["core", "bias"]}], "cell": [{"name": "core", "extracted": "core.spice"}]}
    assert results.drawn_cells(data) == {"core"}


def test_deck_without_cells_or_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_deck_project(tmp_path, latch="latch\nr1 a 0 1k\n.end\n")
    with pytest.raises(ValueError, match="instantiates none"):
        results.cell_sources("harvest.toml")
    write_deck_project(tmp_path, top=None)
    (tmp_path / "top.spice").unlink()
    with pytest.raises(ValueError, match="missing"):
        results.cell_sources("harvest.toml")


def test_source_that_disagrees_with_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_deck_project(tmp_path)
    sources = results.cell_sources("harvest.toml")
    (tmp_path / "table.md").write_text(DECK_TABLE.replace("| met |", "| met on the schematic |"))
    with pytest.raises(ValueError, match="Latch resolves"):
        results.markdown("table.md", "CI run", sources)
    (tmp_path / "table.md").write_text(DECK_TABLE.replace("| met on the schematic |", "| met |"))
    with pytest.raises(ValueError, match="Idle current"):
        results.markdown("table.md", "CI run", sources)
