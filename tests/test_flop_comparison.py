"""tgff_1 and dfxtp_1 comparison bench tests."""

import importlib.util
import os
from pathlib import Path

import pytest

from obmove.char.common import CharError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flop_comparison", ROOT / "benches" / "flop_comparison.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
PDK_LIB = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
           / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_verdict_limits():
    print("check: the PDK tolerance holds just inside and fails just past, both ways")
    limit = bench.PDK_TOLERANCE
    for sign in (1, -1):
        assert bench.verdict(100 * (1 + sign * (limit - 0.001)), 100)[1]
        assert not bench.verdict(100 * (1 + sign * (limit + 0.001)), 100)[1]

    # Catch a factor of 2 in either direction
    assert not bench.verdict(200, 100)[1]
    assert not bench.verdict(50, 100)[1]


def test_verdict_refuses_nonsense():
    print("check: a zero or negative clock-to-Q cannot be compared")
    for measured, reference in ((0, 100), (100, 0), (-5, 100)):
        with pytest.raises(CharError):
            bench.verdict(measured, reference)


def test_pdk_table_point():
    print(f"check: the PDK's dfxtp_1 clock-to-Q at the comparison point, from {PDK_LIB.name}")
    figures = bench.pdk_clock_to_q(PDK_LIB, None)
    print(f"  rise {figures['rise']} ps, fall {figures['fall']} ps")
    assert figures == {"rise": pytest.approx(307.0, abs=0.05), "fall": pytest.approx(297.2, abs=0.05)}


def test_pdk_table_point_off_grid(monkeypatch):
    print("check: a comparison point that is no grid point stops")
    monkeypatch.setattr(bench, "SLEW_NS", 0.06)
    with pytest.raises(CharError, match="no grid point"):
        bench.pdk_clock_to_q(PDK_LIB, None)


def test_pdk_table_missing(tmp_path):
    print("check: a missing PDK Liberty file stops")
    with pytest.raises(OSError):
        bench.pdk_clock_to_q(tmp_path / "absent.lib", None)


def test_garbled_pdk_table(tmp_path):
    print("check: a PDK Liberty file without the cell stops")
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    with pytest.raises(Exception):
        bench.pdk_clock_to_q(path, None)


def test_cell_area_from_lef(monkeypatch, tmp_path):
    print("check: areas come from the LEF, and a LEF without the macro stops")
    assert bench.cell_area("sky130_fd_sc_hd__dfxtp_1") == pytest.approx(7.36 * 2.72)
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    monkeypatch.setitem(bench.LEFS, "obm_lv__tgff_1", str(empty))
    with pytest.raises(CharError, match="no MACRO"):
        bench.cell_area("obm_lv__tgff_1")
