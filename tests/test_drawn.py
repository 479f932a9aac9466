import json
import sys
from pathlib import Path

import klayout.db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import drawn  # noqa: E402


def gds(folder, name, width, height):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(klayout.db.DBox(0, 0, width, height))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def report(folder, figures, name="report.json"):
    path = folder / name
    path.write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": figures}))
    return path


def test_table_gives_each_cell_and_the_sum(tmp_path):
    files = [gds(tmp_path, "cell_a", 20, 10), gds(tmp_path, "cell_b", 100.5, 40)]
    reports = [report(tmp_path, {"cell_a.area_um2": 200.0, "cell_a.wiring_fF": 12.5}, "a.json"),
               report(tmp_path, {"cell_b.area_um2": 4020.0, "spec.area": 4020.0}, "b.json")]
    text = drawn.table(reports, files, "a test run")
    assert text.startswith(".. written by doc/drawn.py from the GDS files and signoff's LVS area figures of a test run")
    assert "   * - cell_b\n     - 100.5\n     - 40.0\n     - 4,020\n" in text
    assert "   * - all drawn cells\n     -\n     -\n     - 4,220\n" in text


def test_missing_area_fails(tmp_path):
    files = [gds(tmp_path, "cell_a", 20, 10), gds(tmp_path, "cell_b", 10, 10)]
    with pytest.raises(drawn.DrawnError, match="no report gives cell_b.area_um2"):
        drawn.table([report(tmp_path, {"cell_a.area_um2": 200.0})], files, "a test run")


def test_reports_that_disagree_fail(tmp_path):
    reports = [report(tmp_path, {"cell_a.area_um2": 200.0}, "a.json"),
               report(tmp_path, {"cell_a.area_um2": 201.0}, "b.json")]
    with pytest.raises(drawn.DrawnError, match="another report gives 200.0"):
        drawn.table(reports, [gds(tmp_path, "cell_a", 20, 10)], "a test run")


def test_area_of_another_layout_fails(tmp_path):
    with pytest.raises(drawn.DrawnError, match="the report gives 210.0"):
        drawn.table([report(tmp_path, {"cell_a.area_um2": 210.0})], [gds(tmp_path, "cell_a", 20, 10)], "a test run")


def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "SIGNOFF PASS"')
    with pytest.raises(drawn.DrawnError, match="no figures"):
        drawn.table([path], [gds(tmp_path, "cell_a", 20, 10)], "a test run")


def test_garbled_area_fails(tmp_path):
    with pytest.raises(drawn.DrawnError, match="not a number"):
        drawn.table([report(tmp_path, {"cell_a.area_um2": "200"})], [gds(tmp_path, "cell_a", 20, 10)], "a test run")


def test_missing_gds_fails_and_writes_nothing(tmp_path, capsys):
    path = report(tmp_path, {"cell_a.area_um2": 200.0})
    out = tmp_path / "drawn.rst"
    arguments = [str(tmp_path / "cell_a.gds"), "--reports", str(path), "--run", "a test run", "-o", str(out)]
    assert drawn.main(arguments) == 1
    assert "no such file" in capsys.readouterr().err
    assert not out.exists()
