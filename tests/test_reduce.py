import pytest

from layout import reduce as reducer

FINGERS = """.subckt core A B VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0 pd=0 as=5p ps=10u w=2u l=0.13u pre_layout=0
X2 A H B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=2u l=0.13u pre_layout=0
C0 A VSS 1e-15
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def test_parallel_fingers_merge_with_areas_on_their_nets():
    text, (read, written, dropped) = reducer.reduce(FINGERS)
    assert (read, written, dropped) == (4, 2, 1)
    merged = instances(text)[0]
    assert merged[1:5] == ["A", "G", "B", "VSS"]
    params = dict(item.split("=") for item in merged[6:])
    assert params["m"] == "2"
    # A carries 1p (X0's drain) and 5p (X1's source), B carries 3p and 0
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(1.5e-12)
    assert float(params["pd"]) == pytest.approx(7e-6)
    assert float(params["ps"]) == pytest.approx(4e-6)


def test_other_gate_stays_and_passives_are_kept():
    text, _ = reducer.reduce(FINGERS)
    assert instances(text)[1][0] == "X2"
    assert "C0 A VSS 1e-15" in text
    assert "X3" not in text


def test_garbled_or_multiplied_finger_fails():
    with pytest.raises(reducer.ReduceError):
        reducer.reduce("X0 A G B VSS sg13_lv_nmos ad=1q pd=4u as=1p ps=4u w=2u l=0.13u\n")
    with pytest.raises(reducer.ReduceError):
        reducer.reduce("X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u m=2\n")
    with pytest.raises(reducer.ReduceError):
        reducer.reduce("X0 A G B VSS sg13_lv_nmos pd=4u as=1p ps=4u w=2u l=0.13u\n")


def test_missing_or_empty_source_fails(tmp_path):
    assert reducer.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core A VSS\n.ends\n")
    assert reducer.main([str(empty), str(tmp_path / "out.spice")]) == 1
