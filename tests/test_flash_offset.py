import math
from pathlib import Path

import pytest

from scripts import offset_breakdown as ob

CASES = Path(__file__).parent / "cases"
RUN = CASES / "offset_breakdown" / "spec" / "comparator_offset" / "tt"


def test_devices_of_the_comparator_only():
    devices = ob.read_devices(RUN / "cells.spice")
    assert sorted(devices) == ["xin1", "xrs3", "xsw1"]
    assert devices["xsw1"]["m"] == 4
    assert devices["xrs3"]["model"] == "sg13_lv_pmos"
    assert devices["xin1"]["w"] == pytest.approx(1e-6)


def test_kit_sigma_by_model_and_area():
    nmos = ob.sigmas({"model": "sg13_lv_nmos", "w": 4e-6, "l": 0.5e-6, "m": 1})
    pmos = ob.sigmas({"model": "sg13_lv_pmos", "w": 2e-6, "l": 0.5e-6, "m": 2})
    assert nmos["delvto"] == pytest.approx(3.9e-3 / math.sqrt(2))
    assert nmos["factuo"] == pytest.approx(0.005 / math.sqrt(2))
    assert pmos["delvto"] == pytest.approx(2.2e-3 / math.sqrt(2))
    assert pmos["w"] == 4e-9 and pmos["l"] == 2e-9


def test_breakdown_of_a_known_run():
    devices = ob.read_devices(RUN / "cells.spice")
    run = ob.read_log(RUN / "run.log")
    result = ob.breakdown(run, devices)
    # xin1: 5 mV of a 3.9 mV sigma over a 5 mV step, and half of a 2 mV factuo shift;
    # xrs3: 5 mV at 2.2 mV sigma and 3 mV of length; xsw1: 1 mV at 3.9 mV / sqrt(4)
    variance = 3.9 ** 2 + 1.0 ** 2 + 2.2 ** 2 + 3.0 ** 2 + 0.39 ** 2
    assert result["t3"]["sigma_mv"] == pytest.approx(math.sqrt(variance))
    assert result["t6"]["sigma_mv"] == pytest.approx(2 * math.sqrt(variance))
    assert result["t3"]["terms"]["xrs3", "delvto"] == pytest.approx(-2.2)
    shares = result["t3"]["group_share"]
    assert shares["input devices"] == pytest.approx((3.9 ** 2 + 1.0) / variance)
    assert shares["reset PMOS at the pair drains"] == pytest.approx((2.2 ** 2 + 9.0) / variance)
    assert shares["chop switches"] == pytest.approx(0.39 ** 2 / variance)
    assert shares["latch NMOS"] == 0
    assert sum(shares.values()) == pytest.approx(1)
    assert result["t3"]["nominal_mv"] == pytest.approx(0.00113707)
    text = ob.report("tt", result, devices, run["unresolved"], run["inconsistent"])
    assert "| input devices | 53.7% | 53.7% |" in text
    assert "sigma 5.50 mV" in text and "sigma 10.99 mV" in text


def test_corners_in_order_and_main_prints_each(tmp_path, capsys):
    for corner in ("ff_hot", "tt"):
        folder = tmp_path / "spec" / "comparator_offset" / corner
        folder.mkdir(parents=True)
        for name in ("run.log", "cells.spice"):
            (folder / name).write_text((RUN / name).read_text())
    assert [corner for corner, _, _ in ob.corner_runs(tmp_path)] == ["tt", "ff_hot"]
    ob.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert printed.index("tt:") < printed.index("ff_hot:")


def test_rejects_garbled_missing_and_failed_runs(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        ob.read_log(CASES / "offset_breakdown_garbled" / "spec" / "comparator_offset" / "tt" / "run.log")
    with pytest.raises(ValueError, match="no runs"):
        ob.corner_runs(CASES / "no_such_folder")
    with pytest.raises(SystemExit):
        ob.main([str(CASES / "offset_breakdown_garbled")])
    text = (RUN / "run.log").read_text()
    for bad, message in ((text.replace("shift t3 xsw1.nsg13_lv_nmos l 0\n", ""), "no shift of xsw1 l at t3"),
                         (text.replace("thr_mv_t6 = 149.031\n", ""), "thr_mv_t6"),
                         (text.replace("shift t3 xin1.", "shift t3 xin9."), "xin9"),
                         (text + "ERROR: t6 lies outside its search window\n", "outside its search window")):
        path = tmp_path / "run.log"
        path.write_text(bad)
        with pytest.raises(ValueError, match=message):
            ob.breakdown(ob.read_log(path), ob.read_devices(RUN / "cells.spice"))
