from pathlib import Path

import pytest

from scripts import merge_fingers

CASE = Path(__file__).parent / "cases" / "merge_fingers_netlist.spice"


def mos_lines(lines):
    return [line for line in lines if line.split()[5:6] and line.split()[5].startswith("sg13_lv")]


def test_identical_fingers_merge_with_their_count():
    out, read, written, dropped = merge_fingers.merge(CASE.read_text().splitlines())
    assert (read, written, dropped) == (6, 3, 1)
    mos = mos_lines(out)
    # X0, X1 (exchanged sides) and X2 are one finger three times; X3 has other diffusion
    assert mos[0].split()[:5] == ["X0", "A", "G", "VSS", "VSS"]
    assert mos[0].endswith(" m=3")
    assert "as=0.2p" in mos[0] and "ad=0.38p" in mos[0]
    assert mos[1].startswith("X3 ") and " m=" not in mos[1]
    assert mos[2].startswith("X5 ") and " m=" not in mos[2]


def test_other_lines_are_copied_and_dummies_dropped():
    out, *_ = merge_fingers.merge(CASE.read_text().splitlines())
    assert "X6 A B VSS rppd l=10u w=2u b=0" in out
    assert "C0 A B 1.5f" in out
    assert not any(line.startswith("X4 ") for line in out)
    assert out.index(".ends cell") > out.index(mos_lines(out)[-1])


def test_exchanged_sides_with_other_areas_stay_apart():
    lines = ["X0 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=1u",
             "X1 B G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=1u", ".ends"]
    out, read, written, dropped = merge_fingers.merge(lines)
    assert (read, written, dropped) == (2, 2, 0)


def test_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos w=1u l", ".ends"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos w=1u l=1u m=2", ".ends"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos w=1u l=1u"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    import sys
    argv = sys.argv
    sys.argv = ["merge_fingers.py", str(empty), str(tmp_path / "out.spice")]
    try:
        with pytest.raises(SystemExit) as stop:
            merge_fingers.main()
        assert "no subcircuit" in str(stop.value)
        sys.argv = ["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]
        with pytest.raises(SystemExit) as stop:
            merge_fingers.main()
        assert "no file" in str(stop.value)
    finally:
        sys.argv = argv
