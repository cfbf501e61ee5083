"""pufbit_1 latch node bench tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pufbit_nodes"
SPEC = importlib.util.spec_from_file_location("pufbit_nodes", ROOT / "benches" / "pufbit_nodes.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_balanced_nodes():
    print("check: equal nodes give no offset, and a-b coupling counts on both")
    totals, switching = bench.node_capacitances((CASES / "balanced.spice").read_text())
    assert totals == {"a": pytest.approx(1.6), "b": pytest.approx(1.6)}
    assert switching == {"a": pytest.approx(0.5), "b": pytest.approx(0.5)}
    assert bench.coupled_offset_mv(totals, switching, 5.0) == pytest.approx(0.0)


@pytest.mark.parametrize("order", ["a larger", "b larger"])
def test_offset_limit(order):
    print(f"check: the bound holds just inside and fails just past it, {order}")
    totals = {"a": 2.0, "b": 2.0}
    vdd = 1.0
    for share, passes in ((bench.BOUND_MV * 0.99 / 1000, True), (bench.BOUND_MV * 1.01 / 1000, False)):
        switching = {"a": 0.5 * 2.0, "b": 0.5 * 2.0}
        bigger = "a" if order == "a larger" else "b"
        switching[bigger] += share * 2.0
        offset = bench.coupled_offset_mv(totals, switching, vdd)
        print(f"  offset {offset:.3f} mV against {bench.BOUND_MV} mV")
        assert (offset <= bench.BOUND_MV) is passes


@pytest.mark.parametrize("name, words", [("no_b.spice", "no capacitor touches b"),
                                         ("garbled.spice", "cannot read the capacitor line")])
def test_bad_netlist_fails(name, words):
    print(f"check: {name} stops")
    with pytest.raises(bench.NodeError, match=words):
        bench.node_capacitances((CASES / name).read_text())


def test_main_fails_on_missing_file_and_on_a_stale_listing(monkeypatch, tmp_path):
    print("check: a missing netlist fails, and so does a listed miss that now passes")
    monkeypatch.setattr("sys.argv", ["pufbit_nodes", "--netlist", f"x={tmp_path / 'absent.spice'}=1.8"])
    assert bench.main() == 1
    monkeypatch.setattr("sys.argv", ["pufbit_nodes", "--netlist", f"x={CASES / 'balanced.spice'}=1.8",
                                     "--listed-miss", "x"])
    assert bench.main() == 1
    monkeypatch.setattr("sys.argv", ["pufbit_nodes", "--netlist", f"x={CASES / 'balanced.spice'}=1.8"])
    assert bench.main() == 0
