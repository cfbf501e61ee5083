"""Reference error report tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "reference"
SPEC = importlib.util.spec_from_file_location("reference_errors", ROOT / "benches" / "reference_errors.py")
reference_errors = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reference_errors)


def test_medians_per_table_and_timing():
    medians, overall = reference_errors.table_medians(reference_errors.read_entries(CASES / "errors.csv"))
    print(f"medians {medians}, delays and slews {overall} %")
    assert medians[("sky130_fd_sc_hd__inv_1", "A-Y", "cell_rise")] == pytest.approx((10.0, 10.0, 3))
    assert medians[("sky130_fd_sc_hd__inv_1", "A-Y", "cell_fall")] == pytest.approx((5.0, -5.0, 1))

    # Leave the constraint out of the delay and slew median
    assert overall == pytest.approx(10.0)


@pytest.mark.parametrize("name, words", [("garbled.csv", "no number"), ("no_column.csv", "no column"),
                                         ("missing.csv", "cannot read")])
def test_bad_input_fails(name, words):
    with pytest.raises(reference_errors.ReportError, match=words):
        reference_errors.read_entries(CASES / name)
    print(f"{name}: refused with '{words}'")
