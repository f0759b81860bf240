import os

import pytest

from harvest import cpu_report


def make_run(folder, start, end, rows):
    folder.mkdir(parents=True)
    cmd = folder / "run.log.cmd"
    cmd.write_text("cd . && ngspice\n")
    log = folder / "run.log"
    log.write_text("".join(f"No. of Data Rows : {count}\n" for count in rows))
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_seconds_and_points_known(tmp_path):
    make_run(tmp_path / "idle" / "slow_cold", 1000.0, 1010.0, [400, 600])
    make_run(tmp_path / "idle" / "tt", 1000.0, 1100.0, [10])
    seconds, rows = cpu_report.folder_times(tmp_path / "idle" / "slow_cold")
    assert seconds == pytest.approx(10.0) and rows == 1000
    table = cpu_report.report(tmp_path, "slow_cold")
    assert "| idle | 1 | 10 | 1000 | 10.00 |" in table


def test_folder_without_command_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text("No. of Data Rows : 5\n")
    with pytest.raises(ValueError):
        cpu_report.folder_times(tmp_path / "run")


def test_total_sums_every_run(tmp_path):
    make_run(tmp_path / "idle" / "slow_cold", 1000.0, 1010.0, [400])
    make_run(tmp_path / "idle" / "tt", 1000.0, 1100.0, [10])
    make_run(tmp_path / "loop" / "tt", 2000.0, 2030.0, [10])
    seconds, runs = cpu_report.total(tmp_path)
    assert seconds == pytest.approx(140.0) and runs == 3


def test_total_of_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_report.total(tmp_path)


def test_rows_below_the_folder_and_echoed_rows_count(tmp_path):
    make_run(tmp_path / "startup" / "tt", 1000.0, 1020.0, [100])
    (tmp_path / "startup" / "tt" / "trim").mkdir()
    (tmp_path / "startup" / "tt" / "trim" / "search.log").write_text("No. of Data Rows : 351\n")
    (tmp_path / "startup" / "tt" / "startup.log").write_text("Transient rows: 2000\n")
    seconds, rows = cpu_report.folder_times(tmp_path / "startup" / "tt")
    assert rows == 100 + 351 + 2000


def test_rst_table_holds_the_same_row(tmp_path):
    make_run(tmp_path / "idle" / "slow_cold", 1000.0, 1010.0, [400, 600])
    text = cpu_report.report_rst(tmp_path, "slow_cold")
    assert text.startswith(".. list-table::")
    assert "   * - idle\n     - 1\n     - 10\n     - 1000\n     - 10.00" in text
