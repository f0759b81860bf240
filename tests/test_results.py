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
