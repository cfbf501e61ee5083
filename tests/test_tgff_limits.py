"""tgff_1 sizing limit tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tgff_limits"
SPEC = importlib.util.spec_from_file_location("tgff_limits", ROOT / "benches" / "tgff_limits.py")
limits = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(limits)


def test_channel_area_by_hand():
    print("check: 0.65 x 0.5 + 1.0 x 0.5 = 0.825 um2")
    area, count = limits.channel_area(CASES / "two_devices.spice")
    assert (area, count) == (pytest.approx(0.825), 2)


def test_garbled_device_fails():
    print("check: a device line without a length stops")
    with pytest.raises(limits.LimitError, match="cannot read the device line"):
        limits.channel_area(CASES / "garbled.spice")


def test_clock_capacitance_of_a_case_library():
    print("check: the CLK capacitance is read from Liberty, and a missing cell stops")
    lib = ROOT / "tests" / "cases" / "liberty" / "specify_case.lib"
    assert limits.clock_capacitance(lib, "obm_lv__tgff_1") > 0
    with pytest.raises(limits.LimitError, match="no cell"):
        limits.clock_capacitance(lib, "obm_lv__absent")


def test_committed_limits_match_their_generator(tmp_path, monkeypatch):
    print("check: sizing/tgff_1.toml is what benches/tgff_limits.py writes from the committed views")
    out = tmp_path / "tgff_1.toml"
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr("sys.argv", ["tgff_limits", "--out", str(out)])
    assert limits.main() == 0
    assert out.read_text() == (ROOT / "sizing" / "tgff_1.toml").read_text()
