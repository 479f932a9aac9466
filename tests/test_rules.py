import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def parse_shapes(text):
    shapes = []
    for item in text.split(";"):
        words = item.split()
        if words[0] == "label":
            net, layer, x, y = words[1:]
            shapes.append(("label", net, layer, float(x), float(y)))
        else:
            shapes.append((words[0], *(float(number) for number in words[1:])))
    return shapes


def read_cases():
    cases = []
    for line in (CASES / "rules_cases.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, expectation, shapes = (part.strip() for part in line.split("|"))
        figure, count = expectation.split()
        cases.append(pytest.param(figure, int(count), parse_shapes(shapes), id=name))
    return cases


def write_gds(path, shapes, cell_name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for shape in shapes:
        if shape[0] == "label":
            _, net, layer, x, y = shape
            index = layout.layer(*rules.LABELS[layer])
            cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))
        else:
            layer, x0, y0, x1, y1 = shape
            cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("figure, count, shapes", read_cases())
def test_case(tmp_path, figure, count, shapes):
    figures, _ = rules.measure(write_gds(tmp_path / "case.gds", shapes))
    assert figures[figure] == count


def nmos(x, width, gate, left, right, y=0.0):
    """One finger, gate centred at x + 1 and y + width / 2, with its gate and both ends labelled."""
    return [
        ("Activ", x, y, x + 2, y + width),
        ("GatPoly", x + 0.8, y - 0.5, x + 1.2, y + width + 1.0),
        ("Cont", x + 0.92, y + width + 0.62, x + 1.08, y + width + 0.78),
        ("Metal1", x + 0.8, y + width + 0.5, x + 1.2, y + width + 0.9),
        ("label", gate, "Metal1", x + 1.0, y + width + 0.7),
        ("Cont", x + 0.22, y + 0.22, x + 0.38, y + 0.38),
        ("Metal1", x + 0.1, y + 0.1, x + 0.5, y + 0.5),
        ("label", left, "Metal1", x + 0.3, y + 0.3),
        ("Cont", x + 1.62, y + 0.22, x + 1.78, y + 0.38),
        ("Metal1", x + 1.5, y + 0.1, x + 1.9, y + 0.5),
        ("label", right, "Metal1", x + 1.7, y + 0.3),
    ]


def write_matching(path, text):
    path.write_text(text)
    return path


def run_rules(tmp_path, shapes, matching, capsys):
    gds = write_gds(tmp_path / "case.gds", shapes)
    write_matching(tmp_path / "case.toml", matching)
    status = rules.main([str(gds), "--matching", str(tmp_path)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


TWO_GROUPS = """
[[set]]
name = "pair"
groups = [{device = "nmos", gate = "ga"}, {device = "nmos", gate = "gb"}]
"""


def test_centroids_apart(tmp_path, capsys):
    shapes = nmos(0, 2, "ga", "vss", "da") + nmos(10, 2, "gb", "vss", "db")
    status, figures, _ = run_rules(tmp_path, shapes, TWO_GROUPS, capsys)
    assert status == 0
    assert float(figures["case_pair_centroid_um"]) == pytest.approx(10.0, abs=1e-3)
    assert figures["centroid_misses"] == "1"


def test_centroids_common(tmp_path, capsys):
    shapes = nmos(0, 2, "ga", "vss", "da") + nmos(20, 2, "ga", "vss", "da") + nmos(10, 2, "gb", "vss", "db")
    status, figures, _ = run_rules(tmp_path, shapes, TWO_GROUPS, capsys)
    assert status == 0
    assert float(figures["case_pair_centroid_um"]) == pytest.approx(0.0, abs=1e-3)
    assert figures["centroid_misses"] == "0"


def test_centroid_weighs_area(tmp_path, capsys):
    # fingers of 2 and 4 um at gate x 1 and 31 give x = (2 + 124) / 6 = 21 and y = (2 + 8) / 6
    shapes = nmos(0, 2, "ga", "vss", "da") + nmos(30, 4, "ga", "vss", "da") + nmos(20, 2, "gb", "vss", "db")
    status, figures, _ = run_rules(tmp_path, shapes, TWO_GROUPS, capsys)
    assert status == 0
    assert float(figures["case_pair_centroid_um"]) == pytest.approx(abs(10 / 6 - 1.0), abs=1e-3)


def test_centroid_in_y(tmp_path, capsys):
    shapes = nmos(0, 2, "ga", "vss", "da") + nmos(0, 2, "gb", "vss", "db", y=-7)
    status, figures, _ = run_rules(tmp_path, shapes, TWO_GROUPS, capsys)
    assert float(figures["case_pair_centroid_um"]) == pytest.approx(7.0, abs=1e-3)


def unit(x, out):
    """A source on vb below a cascode on vc, joined by metal; the middle net has no label."""
    source = [shape for shape in nmos(x, 2, "vb", "vss", "") if shape[:2] != ("label", "")]
    cascode = [shape for shape in nmos(x, 2, "vc", "", out, y=6) if shape[:2] != ("label", "")]
    return source + cascode + [("Metal1", x + 1.5, 0.1, x + 1.9, 4.4), ("Metal1", x + 0.1, 4.0, x + 1.9, 4.4),
                               ("Metal1", x + 0.1, 4.0, x + 0.5, 6.5)]


def test_terminal_and_through(tmp_path, capsys):
    shapes = unit(0, "outa") + unit(10, "outb") + unit(20, "outa")
    matching = """
[[set]]
name = "units"
groups = [
  {device = "nmos", gate = "vb", through = {device = "nmos", gate = "vc", terminal = "outa"}},
  {device = "nmos", gate = "vb", through = {device = "nmos", gate = "vc", terminal = "outb"}},
]
"""
    status, figures, err = run_rules(tmp_path, shapes, matching, capsys)
    assert status == 0, err
    assert float(figures["case_units_centroid_um"]) == pytest.approx(0.0, abs=1e-3)


def test_terminals_in_either_order(tmp_path, capsys):
    shapes = nmos(0, 2, "g", "vss", "da") + nmos(10, 2, "g", "da", "vss") + nmos(20, 2, "g", "da", "db")
    matching = """
[[set]]
name = "ends"
groups = [{device = "nmos", terminals = ["da", "vss"]}, {device = "nmos", terminals = ["db", "da"]}]
"""
    status, figures, err = run_rules(tmp_path, shapes, matching, capsys)
    assert status == 0, err
    assert float(figures["case_ends_centroid_um"]) == pytest.approx(15.0, abs=1e-3)


def test_through_picks_the_right_side(tmp_path, capsys):
    shapes = unit(0, "outa") + unit(10, "outb")
    matching = """
[[set]]
name = "units"
groups = [
  {device = "nmos", gate = "vb", through = {device = "nmos", gate = "vc", terminal = "outa"}},
  {device = "nmos", gate = "vb", through = {device = "nmos", gate = "vc", terminal = "outb"}},
]
"""
    status, figures, _ = run_rules(tmp_path, shapes, matching, capsys)
    assert float(figures["case_units_centroid_um"]) == pytest.approx(10.0, abs=1e-3)


def test_own_limit(tmp_path, capsys):
    shapes = nmos(0, 2, "ga", "vss", "da") + nmos(5, 2, "gb", "vss", "db")
    matching = TWO_GROUPS + 'limit_um = 6.0\nreason = "one finger a side"\n'
    status, figures, _ = run_rules(tmp_path, shapes, matching, capsys)
    assert status == 0
    assert figures["centroid_misses"] == "0"
    assert figures["centroid_um"] == "0.0000"


@pytest.mark.parametrize("matching, message", [
    (TWO_GROUPS.replace('"gb"', '"gc"'), "selects no device"),
    (TWO_GROUPS + "limit_um = 6.0\n", "needs a reason"),
    (TWO_GROUPS.replace("gate =", "gates =", 1), "unknown key gates"),
    (TWO_GROUPS.replace('"nmos"', '"npn"', 1), "device must be"),
    ("[[set]]\nname = \"one\"\ngroups = [{device = \"nmos\"}]\n", "two groups"),
    ("", "no matched set"),
    ("[[set]\n", "case.toml"),
])
def test_bad_matching_fails(tmp_path, capsys, matching, message):
    shapes = nmos(0, 2, "ga", "vss", "da") + nmos(10, 2, "gb", "vss", "db")
    status, _, err = run_rules(tmp_path, shapes, matching, capsys)
    assert status == 1
    assert message in err


def test_missing_matching_file_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", nmos(0, 2, "ga", "vss", "da"))
    assert rules.main([str(gds), "--matching", str(tmp_path / "none")]) == 1


def test_missing_tie_net_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", nmos(0, 2, "ga", "vdd", "da"))
    assert rules.main([str(gds)]) == 1


def test_totals_over_cells(tmp_path, capsys):
    close = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.71, 0, 0.91, 5), ("label", "vss", "Metal1", 0.25, 2)]
    first = write_gds(tmp_path / "first.gds", close, "first")
    second = write_gds(tmp_path / "second.gds", close, "second")
    assert rules.main([str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert "first_m1_wide_space = 1\n" in out
    assert "second_m1_wide_space = 1\n" in out
    assert "\nm1_wide_space = 2\n" in out


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    assert rules.main([str(path)]) == 1


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", [("Metal1", 0, 0, 1, 1)])
    assert rules.main([str(path), "--cell", "seigm_core"]) == 1


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(tmp_path / "empty.gds"))
    assert rules.main([str(tmp_path / "empty.gds")]) == 1
