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
