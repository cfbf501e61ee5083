"""Least D-to-Q against Liberty tests."""

from pathlib import Path

import pytest

from obmove.sizing.liberty_check import LOW_RATIO, ceiling, compare, liberty_sum, main
from obmove.sizing.sweep import SizingError

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "sizing" / "small.lib"
CELL = "case__tgff_1"

# Interpolate the small case at unequal slews, so that swapped indices show
DATA_SLEW, CLOCK_SLEW, LOAD = 0.3, 0.7, 0.015

# Compare the committed views with the nominal die's least D-to-Q in ps, as make size printed it
CORNERS = {
    "tt": (ROOT / "lib" / "hv" / "obm_hv__tt_025C_5v00.lib", {"rise": 716.37, "fall": 891.09}),
    "ss": (ROOT / "lib" / "hv" / "obm_hv__ss_100C_4v50.lib", {"rise": 1009.20, "fall": 1192.74}),
}
FLOP, SLEW, FLOP_LOAD = "obm_hv__tgff_1", 0.5, 0.00952062


def small_sum(path=SMALL, cell=CELL, data_slew=DATA_SLEW, clock_slew=CLOCK_SLEW, load=LOAD):
    return liberty_sum(path, cell, "D", "CLK", "Q", data_slew, clock_slew, load)


def even_sums(total=1000.0):
    """Return sums of 100 ps setup and 900 ps clock-to-Q on both edges."""
    return {edge: {"setup": 100.0, "clock_to_q": total - 100.0, "sum": total} for edge in ("rise", "fall")}


def variant(tmp_path, old, new):
    """Write the small case with one text replaced and return its path."""
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def committed():
    """Return the sums of both committed corners, read once."""
    return {corner: liberty_sum(path, FLOP, "D", "CLK", "Q", SLEW, SLEW, FLOP_LOAD)
            for corner, (path, _) in CORNERS.items()}


def test_hand_interpolation():
    print("check: rise 243.75 + 787.5 ps and fall 343.75 + 887.5 ps at D 0.3 ns, CLK 0.7 ns, 0.015 pF")
    sums = small_sum()
    assert sums["rise"] == pytest.approx({"setup": 243.75, "clock_to_q": 787.5, "sum": 1031.25})
    assert sums["fall"] == pytest.approx({"setup": 343.75, "clock_to_q": 887.5, "sum": 1231.25})


def test_corner_of_the_index_range():
    print("check: a point on the last index values gives the corner value")
    sums = small_sum(data_slew=0.9, clock_slew=0.9, load=0.03)
    assert sums["rise"]["setup"] == pytest.approx(500.0)
    assert sums["rise"]["clock_to_q"] == pytest.approx(1200.0)


@pytest.mark.parametrize("ratio, verdict", [(LOW_RATIO - 0.001, "miss"), (LOW_RATIO + 0.001, "pass")])
def test_low_end_of_the_bound(ratio, verdict):
    print(f"check: ratio {ratio:.3f} against {LOW_RATIO:.2f} or more is a {verdict}")
    rows = compare({"rise": 1000.0 * ratio, "fall": 1000.0}, even_sums())
    assert rows[0][0] == "rise" and rows[0][5] == pytest.approx(ratio)
    assert (rows[0][6], rows[1][6]) == (verdict, "pass")


@pytest.mark.parametrize("step, verdict", [(-0.01, "pass"), (0.01, "miss")])
def test_ceiling(step, verdict):
    # Take 100 ps of setup and 900 ps of clock-to-Q: (100 + 1.1 x 900) x 1.02 = 1111.8 ps
    print(f"check: a least D-to-Q {step:+} ps from the ceiling of 1111.8 ps is a {verdict}")
    assert ceiling(even_sums()["rise"]) == pytest.approx(1111.8)
    rows = compare({"rise": 1000.0, "fall": 1111.8 + step}, even_sums())
    assert (rows[0][6], rows[1][6]) == ("pass", verdict)
    assert rows[1][7] == pytest.approx(1111.8)


@pytest.mark.parametrize("missed", ["rise", "fall"])
def test_one_edge_missing_the_bound(missed):
    print(f"check: a miss on the {missed} edge alone is reported on that edge only")
    least = {"rise": 1000.0, "fall": 1000.0}
    least[missed] = 2000.0
    verdicts = {row[0]: row[6] for row in compare(least, even_sums())}
    assert verdicts == {edge: "miss" if edge == missed else "pass" for edge in ("rise", "fall")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_liberty_in_the_bound(committed, corner):
    print(f"check: the measured least D-to-Q at {corner} lies within the bound of the committed Liberty sums")
    rows = compare(CORNERS[corner][1], committed[corner])
    for row in rows:
        print(f"  {corner} {row[0]}: sum {row[4]:.2f} ps, ratio {row[5]:.4f}")
    assert [row[6] for row in rows] == ["pass", "pass"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(committed, corner, factor):
    print(f"check: {factor} times the least D-to-Q at {corner} misses on both edges")
    least = {edge: value * factor for edge, value in CORNERS[corner][1].items()}
    assert [row[6] for row in compare(least, committed[corner])] == ["miss", "miss"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swapped_edges_fail(committed, corner):
    print(f"check: rise measured against fall Liberty and the reverse at {corner} both miss")
    measured = CORNERS[corner][1]
    swapped = {"rise": measured["fall"], "fall": measured["rise"]}
    assert [row[6] for row in compare(swapped, committed[corner])] == ["miss", "miss"]


def test_missing_edge_raises():
    print("check: an edge missing from the least D-to-Q or from the sums stops")
    with pytest.raises(SizingError, match="no fall edge"):
        compare({"rise": 1000.0}, even_sums())
    sums = even_sums()
    del sums["rise"]
    with pytest.raises(SizingError, match="no rise edge"):
        compare({"rise": 1000.0, "fall": 1000.0}, sums)


def test_garbled_least_raises():
    print("check: a least D-to-Q that is not a positive number stops")
    for value in (None, float("nan"), 0.0, "716"):
        with pytest.raises(SizingError, match="not a positive number"):
            compare({"rise": value, "fall": 1000.0}, even_sums())


@pytest.mark.parametrize("point, message", [
    ((0.05, CLOCK_SLEW, LOAD), "0.05 is outside index_1"),
    ((DATA_SLEW, 0.95, LOAD), "0.95 is outside index_2"),
    ((DATA_SLEW, CLOCK_SLEW, 0.031), "0.031 is outside index_2")])
def test_point_outside_the_index_range_raises(point, message):
    print(f"check: D {point[0]} ns, CLK {point[1]} ns, {point[2]} pF stops with '{message}'")
    with pytest.raises(SizingError, match=message):
        small_sum(data_slew=point[0], clock_slew=point[1], load=point[2])


def test_missing_cell_raises():
    print("check: a cell not in the library stops")
    with pytest.raises(SizingError, match="no cell case__absent_1"):
        small_sum(cell="case__absent_1")


def test_missing_pin_raises():
    print("check: a pin not in the cell stops")
    with pytest.raises(SizingError, match="no pin QN"):
        liberty_sum(SMALL, CELL, "D", "CLK", "QN", DATA_SLEW, CLOCK_SLEW, LOAD)


def test_missing_timing_raises(tmp_path):
    print("check: a pin without its setup_rising timing stops")
    path = variant(tmp_path, '"setup_rising"', '"setup_falling"')
    with pytest.raises(SizingError, match="no setup_rising timing on pin D"):
        small_sum(path)


def test_missing_table_raises(tmp_path):
    print("check: a rising_edge timing without cell_fall stops")
    path = variant(tmp_path, "cell_fall", "fall_transition")
    with pytest.raises(SizingError, match="no cell_fall"):
        small_sum(path)


def test_missing_file_raises(tmp_path):
    print("check: a Liberty file that is not there stops")
    with pytest.raises(SizingError, match="no such Liberty file"):
        small_sum(tmp_path / "absent.lib")


def test_garbled_file_raises(tmp_path):
    print("check: a Liberty file cut in the middle stops")
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.read_text()[:900])
    with pytest.raises(SizingError, match="does not parse"):
        small_sum(path)


def test_garbled_values_raise(tmp_path):
    print("check: a table row with a missing value stops")
    path = variant(tmp_path, 'values("0.4, 0.6"', 'values("0.4"')
    with pytest.raises(SizingError, match="cell_rise"):
        small_sum(path)


def test_command_line(capsys):
    print("check: the command line returns 0 inside the bound, 1 on a miss and 1 on a missing cell")
    common = ["--lib", str(SMALL), "--cell", CELL, "--slew", "0.5", "--load", "0.02"]

    # Find the sums at the command line's point, then ask for a pass and a miss
    sums = liberty_sum(SMALL, CELL, "D", "CLK", "Q", 0.5, 0.5, 0.02)
    rise, fall = sums["rise"]["sum"], sums["fall"]["sum"]
    assert main(common + ["--rise", str(rise * 1.05), "--fall", str(fall * 1.05)]) == 0
    assert "passed" in capsys.readouterr().out
    assert main(common + ["--rise", str(rise * 1.05), "--fall", str(fall * 2)]) == 1
    assert "FAILED: least / sum of fall" in capsys.readouterr().out
    assert main(["--lib", str(SMALL), "--cell", "case__absent_1", "--slew", "0.5", "--load", "0.02",
                 "--rise", "1", "--fall", "1"]) == 1
    assert "FAILED" in capsys.readouterr().out
