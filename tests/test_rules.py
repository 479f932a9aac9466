import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def read_cases():
    cases = []
    for line in (CASES / "rules_cases.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, expectation, boxes = (part.strip() for part in line.split("|"))
        figure, count = expectation.split()
        shapes = []
        for box in boxes.split(";"):
            layer, *numbers = box.split()
            shapes.append((layer, [float(number) for number in numbers]))
        cases.append(pytest.param(figure, int(count), shapes, id=name))
    return cases


def write_gds(path, shapes, cell_name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("figure, count, shapes", read_cases())
def test_case(tmp_path, figure, count, shapes):
    figures = rules.measure(write_gds(tmp_path / "case.gds", shapes))
    assert figures[figure] == count


def test_command_line(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.71, 0, 0.91, 5))])
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "m1_wide_space = 1\n" in out
    assert "m1_wide_space_shapes = 2\n" in out


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    assert rules.main([str(path)]) == 1


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", [("Metal1", (0, 0, 1, 1))])
    assert rules.main([str(path), "--cell", "seigm_core"]) == 1


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(tmp_path / "empty.gds"))
    assert rules.main([str(tmp_path / "empty.gds")]) == 1
