"""Tests of the identity bit benches."""

import math
import os
from pathlib import Path

import pytest

from obmove import puf

CASES = Path(__file__).parent / "cases" / "puf"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))


def read(name):
    return (CASES / name).read_text()


# Latch device by terminals

def test_latch_device_found_by_terminals():
    print("puf: mn_latch_a by its terminals")
    assert puf.find_latch_device(read("latch.spice"), "cell") == ("X0", "sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.5)


def test_latch_device_found_with_drain_and_source_swapped():
    assert puf.find_latch_device(read("swapped.spice"), "cell")[0] == "X0"


@pytest.mark.parametrize("name", ["two_latches.spice", "no_latch.spice"])
def test_latch_device_not_one_fails(name):
    print(f"puf: {name} must fail")
    with pytest.raises(puf.PufError, match="NMOS devices have gate b"):
        puf.find_latch_device(read(name), "cell")


@pytest.mark.parametrize("name, words", [("metres.spice", "outside 0.1 to 100 um"),
                                         ("multiplied.spice", "multiplier or fingers")])
def test_latch_device_bad_size_fails(name, words):
    print(f"puf: {name} must fail")
    with pytest.raises(puf.PufError, match=words):
        puf.find_latch_device(read(name), "cell")


def test_subckt_without_ends_fails():
    with pytest.raises(puf.PufError, match="no .ends"):
        puf.find_latch_device(read("no_ends.spice"), "cell")


def test_missing_subckt_fails():
    with pytest.raises(puf.PufError, match="no complete subcircuit"):
        puf.find_latch_device(read("latch.spice"), "nocell")


# Pair sigma from the PDK's formula

def test_pair_sigma_matches_hand_calculation():
    print("puf: pair sigma against 8.2 mV um and 3.356 mV um by hand")
    hv = 8.2e-3 / math.sqrt(0.42 * 0.5) * math.sqrt(2) * 1000
    assert puf.pair_sigma_mv(PDK_ROOT, "sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.5) == pytest.approx(hv, rel=1e-9)
    assert hv == pytest.approx(25.31, abs=0.01)
    geometry = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / (0.42 * 0.15) + 0.999)
    lv = 3.356e-3 * geometry / math.sqrt(0.42 * 0.15) * math.sqrt(2) * 1000
    assert puf.pair_sigma_mv(PDK_ROOT, "sky130_fd_pr__nfet_01v8", 0.42, 0.15) == pytest.approx(lv, rel=1e-9)
    assert lv == pytest.approx(78.41, abs=0.01)


def test_pair_sigma_unknown_model_fails():
    with pytest.raises(puf.PufError, match="no mismatch formula"):
        puf.pair_sigma_mv(PDK_ROOT, "nokit_nfet", 0.42, 0.5)


@pytest.mark.parametrize("width, length", [(0.0, 0.5), (0.42, -0.5)])
def test_pair_sigma_bad_size_fails(width, length):
    with pytest.raises(puf.PufError, match="must be positive"):
        puf.pair_sigma_mv(PDK_ROOT, "sky130_fd_pr__nfet_g5v0d10v5", width, length)


def test_pair_sigma_missing_models_fails(tmp_path):
    with pytest.raises(puf.PufError, match="cannot read"):
        puf.pair_sigma_mv(tmp_path, "sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.5)


def test_pair_sigma_missing_coefficient_fails(tmp_path):
    path = tmp_path / puf.GLOBAL_MODELS
    path.parent.mkdir(parents=True)
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(puf.PufError, match="gives no sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"):
        puf.pair_sigma_mv(tmp_path, "sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.5)


# Sigma check bounds

@pytest.mark.parametrize("measured, passes", [(0.719, False), (0.721, True), (1.289, True), (1.291, False)])
def test_sigma_ratio_bounds(measured, passes):
    print(f"puf: sigma ratio {measured}")
    if passes:
        assert puf.check_sigma_ratio(1.0, measured) == pytest.approx(measured)
    else:
        with pytest.raises(puf.PufError, match="outside"):
            puf.check_sigma_ratio(1.0, measured)


def test_sigma_ratio_zero_formula_fails():
    with pytest.raises(puf.PufError, match="not positive"):
        puf.check_sigma_ratio(0.0, 1.0)


# Bisection of the flip

@pytest.mark.parametrize("flip, low_bit", [(12.34, 1), (12.34, 0), (-250.0, 1), (-250.0, 0)])
def test_bisection_finds_flip_in_both_senses(flip, low_bit):
    print(f"puf: flip at {flip} mV from bit {low_bit}")
    calls = []

    def bit_at(offset):
        calls.append(offset)
        return low_bit if offset < flip else 1 - low_bit

    offset, width = puf.bisect_flip(bit_at, 500.0, 0.1)
    assert abs(offset - flip) <= width / 2
    assert width <= 0.1
    assert len(calls) == puf.balance_steps(500.0, 0.1) + 2


@pytest.mark.parametrize("low_bit", [0, 1])
def test_bisection_checks_the_sense(low_bit):
    print(f"puf: low end reads {low_bit} where 1 is expected")

    def bit_at(offset):
        return low_bit if offset < 3.0 else 1 - low_bit

    if low_bit == 1:
        assert abs(puf.bisect_flip(bit_at, 500.0, 0.1, low_bit_expected=1)[0] - 3.0) < 0.1
    else:
        with pytest.raises(puf.PufError, match="wrong sense"):
            puf.bisect_flip(bit_at, 500.0, 0.1, low_bit_expected=1)


def test_bisection_without_flip_fails():
    with pytest.raises(puf.PufError, match="at both"):
        puf.bisect_flip(lambda offset: 1, 500.0, 0.1)


def test_balance_steps_by_count():
    assert puf.balance_steps(500.0, 0.1) == 14
    assert puf.balance_steps(0.05, 0.1) == 0
    with pytest.raises(puf.PufError):
        puf.balance_steps(500.0, 0.0)


def test_delvto_path():
    assert puf.delvto_path("xdut", "X5", "sky130_fd_pr__nfet_g5v0d10v5") == \
        "@m.xdut.x5.msky130_fd_pr__nfet_g5v0d10v5[delvto]"


# Symmetrised netlists of the cause study

def test_symmetrised_sets_chosen_pairs_to_their_mean():
    print("puf: rstb capacitors set to their mean")
    text = puf.symmetrised(read("latch.spice"), "cell", lambda key: "rstb" in key)
    capacitors = puf.read_capacitors(text, "cell")
    assert capacitors[frozenset({"a", "rstb"})] == pytest.approx(8e-16)
    assert capacitors[frozenset({"b", "rstb"})] == pytest.approx(8e-16)
    assert capacitors[frozenset({"b", "VGND"})] == pytest.approx(4e-16)
    assert capacitors[frozenset({"a", "b"})] == pytest.approx(3e-16)


def test_symmetrised_adds_a_missing_mirror():
    text = puf.symmetrised(read("latch.spice"), "cell", lambda key: bool(key & {"Q", "dummy"}))
    capacitors = puf.read_capacitors(text, "cell")
    assert capacitors[frozenset({"Q", "a"})] == pytest.approx(0.5e-16)
    assert capacitors[frozenset({"dummy", "b"})] == pytest.approx(0.5e-16)


def test_net_of_no_half_fails():
    with pytest.raises(puf.PufError, match="net7 belongs to neither half"):
        puf.symmetrised(read("unknown_net.spice"), "cell", lambda key: True)


def test_garbled_capacitor_fails():
    with pytest.raises(puf.PufError, match="cannot read the capacitor line"):
        puf.read_capacitors(read("garbled_capacitor.spice"), "cell")


# Command line

def test_balance_without_signoff_environment_fails(monkeypatch, capsys):
    print("puf: balance outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    code = puf.main(["balance", "--cell", "cell", "--ramp-ns", "0.1", "--load-ff", "1", "--window-ns", "10"])
    assert code == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# Offset written on the device's own delvto

@pytest.mark.ngspice
def test_offset_adds_to_the_corner_delvto(tmp_path):
    print("puf: at ss the offset adds to mn_latch_a's own delvto")
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} ss\n.temp 100\n")
    netlist = Path(__file__).parent.parent / "cells" / "lv" / "obm_lv__pufbit_1.spice"
    run = puf.BalanceRun(header, netlist, "obm_lv__pufbit_1", 1.6, tmp_path / "run", 0.1, 1.5, 5.0)
    try:
        print(f"  own delvto {run.base * 1000:+.2f} mV")
        assert abs(run.base) > 0.01
        run.bit(12.5)
        values = run.session.measure([f"let now_delvto = {run.path}", "print now_delvto"], ["now_delvto"])
        assert values["now_delvto"] == pytest.approx(run.base + 0.0125, abs=1e-9)
        assert run.bit(-500.0) == 1 and run.last_split > puf.DECIDED_SPLIT
        assert run.bit(500.0) == 0 and run.last_split > puf.DECIDED_SPLIT
    finally:
        run.close()
