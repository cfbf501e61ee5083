"""Liberty difference report tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flop_energy"
SPEC = importlib.util.spec_from_file_location("liberty_difference", ROOT / "benches" / "liberty_difference.py")
liberty_difference = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(liberty_difference)


def test_same_file_has_no_difference():
    tables = liberty_difference.cell_tables(CASES / "flop.lib", "obm_lv__tgff_1")
    result = liberty_difference.differences(tables, tables)
    print(f"{len(result)} tables, largest change {max(value[1] for value in result.values())} %")
    assert result and all(value[:2] == (0.0, 0.0) for value in result.values())


def test_changed_value_is_found(tmp_path):
    text = (CASES / "flop.lib").read_text()
    old = liberty_difference.cell_tables(CASES / "flop.lib", "obm_lv__tgff_1")
    key = next(key for key in old if key[3] == "rise_power" and key[0] == "CLK")
    value = old[key][1][0][0]
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(str(value), str(float(value) * 1.5), 1))
    result = liberty_difference.differences(old, liberty_difference.cell_tables(changed, "obm_lv__tgff_1"))
    print(f"{key}: {result[key]}")
    assert result[key][1] == pytest.approx(50.0)


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(liberty_difference.DifferenceError, match="no cell"):
        liberty_difference.cell_tables(CASES / "flop.lib", "nokit_flop")
    with pytest.raises(liberty_difference.DifferenceError, match="cannot read"):
        liberty_difference.cell_tables(tmp_path / "missing.lib", "obm_lv__tgff_1")
    print("missing cell and missing file refused")
