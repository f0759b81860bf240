import pytest

from harvest import run_summary

LOG = """rf_steady tt prf_dbm=-16 rload=100000: trim_code=8, pce_pct=57.8449, vrail_v=1.20308, pdel_uw=25.0963
row pce_m16dbm, met on the schematic: 57.8449 % (at least 35) at tt prf_dbm=-16 rload=100000
row rail_m10dbm, met on the schematic: 1.20308 V (at most 1.3) at tt prf_dbm=-16 rload=100000
Not a sign-off. Schematic of bias, pgood; runs in build/signoff/harvest/spec
"""


def test_figures_and_conditions_without_row_judgements():
    text = run_summary.table(LOG)
    assert text.startswith("rf_steady at tt, prf_dbm = -16 dBm delivered, rload = 100000 ohm")
    assert "pce_pct" in text and "57.8449" in text and "vrail_v" in text and "1.20308" in text
    assert "rail_m10dbm" not in text and "met" not in text.split("\n")[0]
    lines = {line.split()[0]: line.split()[-1] for line in text.splitlines()[4:8]}
    assert lines == {"trim_code": "8", "pce_pct": "%", "vrail_v": "V", "pdel_uw": "uW"}


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(run_summary.SummaryError):
        run_summary.table("row pce_m16dbm, met on the schematic: 57.8 %\n")
    with pytest.raises(run_summary.SummaryError):
        run_summary.table(LOG.replace("vrail_v=1.20308", "vrail_v=high"))
    with pytest.raises(run_summary.SummaryError):
        run_summary.table(LOG.replace("vrail_v=1.20308", "vrail_v 1.20308"))
    assert run_summary.main([str(tmp_path / "absent.log")]) == 1
