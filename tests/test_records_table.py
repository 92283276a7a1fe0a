"""Tests of the record table writer (records/table.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "records"
spec = importlib.util.spec_from_file_location("table", ROOT / "records" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def test_each_figure_lands_under_its_corner():
    text = table.render(CASES / "good", "Title", "make x at commit abc")
    lines = text.splitlines()
    row = lines.index("   * - enc (e)")
    # The columns follow the order of first appearance: tt, then ss_hot.
    assert lines[row + 1:row + 3] == ["     - 1335", "     - 1424"]
    walk = lines.index("   * - time_walk (ns)")
    assert lines[walk + 1:walk + 3] == ["     - 0.351", "     - "]
    assert "extracted and schematic netlists" in text
    assert "The differentiator was simulated from its extracted layout" in text
    assert "other cells (csa) from their schematics" in text
    assert "met with the layout extracted" in text
    assert "make x at commit abc" in lines[3]


def test_garbled_value_fails():
    with pytest.raises(table.TableError, match="unparsed value"):
        table.render(CASES / "garbled", "Title", "run")


def test_missing_folder_fails():
    with pytest.raises(table.TableError, match="cannot read"):
        table.render(CASES / "nothing_here", "Title", "run")


def test_wrong_argument_count_fails():
    assert table.main(["only_one"]) == 2


def test_netlist_sources_split_extracted_from_schematic():
    extracted, schematic = table.netlist_sources(CASES / "netlists")
    assert (extracted, schematic) == (["differentiator"], ["csa"])


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(table.TableError, match="cannot read"):
        table.netlist_sources(tmp_path / "netlists")
    (tmp_path / "empty").mkdir()
    with pytest.raises(table.TableError, match="no cell netlists"):
        table.netlist_sources(tmp_path / "empty")
