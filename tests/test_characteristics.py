import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "plots"
CONFIG = CASES / "seigm.toml"
SPEC = CASES / "spec"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


characteristics = load("characteristics")
plots = load("plots")


def run_table(tmp_path, *folders, extra=()):
    output = tmp_path / "characteristics.rst"
    arguments = [str(folder) for folder in folders]
    arguments += ["--config", str(CONFIG), "--root", str(ROOT), "--run", "hand-written case", "-o", str(output)]
    return characteristics.main(arguments + list(extra)), output


def table_rows(text):
    """Cells of each list-table row, by the row name in its first cell."""
    rows = {}
    current = None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = line[len("   * - "):].strip("`")
            rows[current] = []
        elif line.startswith("     -") and current is not None:
            rows[current].append(line[len("     -"):].strip())
    return rows


def cells(rows, name):
    parameter, conditions, low, typical, high, unit, limit, source = rows[name]
    return {"conditions": conditions, "min": low, "typ": typical, "max": high, "unit": unit, "limit": limit,
            "source": source}


# table of characteristics

def test_good_case(tmp_path):
    status, output = run_table(tmp_path, SPEC)
    assert status == 0
    text = output.read_text()
    assert text.splitlines()[0].startswith(".. This table was written by doc/characteristics.py from hand-written case")
    rows = table_rows(text)

    # worst sample of each corner sits first, second and last in the file
    linearity = cells(rows, "linearity")
    assert (linearity["min"], linearity["typ"], linearity["max"]) == ("0.8", "0.9", "1.2")
    assert "worst of 3 mismatch samples at each corner" in linearity["conditions"]
    assert linearity["source"] == "extracted"

    ratio = cells(rows, "ratio")
    assert (ratio["min"], ratio["typ"], ratio["max"]) == ("45", "50", "52")
    assert ratio["limit"] == "≥ 28"

    bandwidth = cells(rows, "bandwidth")
    assert (bandwidth["min"], bandwidth["typ"], bandwidth["max"]) == ("13.46", "", "")
    assert "ss\\_hot (3.0 V, 125 °C) only" in bandwidth["conditions"]
    assert bandwidth["source"] == "extracted seigm_core"

    offset = cells(rows, "offset")
    assert (offset["min"], offset["typ"], offset["max"]) == ("−9", "−1", "7")
    assert "mean and ±3σ of 30 mismatch samples" in offset["conditions"]

    power = cells(rows, "power")
    assert (power["min"], power["typ"], power["max"]) == ("", "1.87", "")
    assert power["source"] == "schematic"

    model = cells(rows, "thd_model")
    assert (model["min"], model["typ"], model["max"]) == ("−49.7", "−49.7", "−47.8")
    assert model["source"] == "model"
    assert model["limit"] == "≤ −46 (stretch)"

    area = cells(rows, "area")
    assert (area["min"], area["typ"], area["max"]) == ("", "25892", "")
    assert (area["unit"], area["limit"], area["source"]) == ("µm²", "reported", "drawn cells")

    mismatch = cells(rows, "ratio_mismatch")
    assert mismatch["typ"] == "35"
    assert cells(rows, "intercept")["limit"] == "−0.95 to −0.65"
    assert cells(rows, "tie_reach")["source"] == "drawn cells"
    assert text.index("``thd_model``") < text.index("Own rows") < text.index("``ratio_mismatch``")


def test_configured_netlist_is_read_from_the_run(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(SPEC, folder)
    text = (folder / "values.csv").read_text().replace("bandwidth,ss_hot,13.4639,MHz,schematic",
                                                       "bandwidth,ss_hot,13.4639,MHz,configured")
    (folder / "values.csv").write_text(text)
    status, output = run_table(tmp_path, folder)
    assert status == 0
    assert cells(table_rows(output.read_text()), "bandwidth")["source"] == "extracted seigm_core"


def test_unparsed_value_fails(tmp_path, capsys):
    status, output = run_table(tmp_path, CASES / "unparsed")
    assert status == 1
    assert "values.csv:6: value is not a number: '0.4x'" in capsys.readouterr().err
    assert not output.exists()


def test_missing_column_fails(tmp_path, capsys):
    status, output = run_table(tmp_path, CASES / "no_unit")
    assert status == 1
    assert "missing columns unit" in capsys.readouterr().err
    assert not output.exists()


def test_missing_values_file_fails(tmp_path, capsys):
    status, _ = run_table(tmp_path, tmp_path)
    assert status == 1
    assert "values.csv: no such file" in capsys.readouterr().err


def test_missing_row_fails_unless_partial(tmp_path, capsys):
    folder = tmp_path / "spec"
    shutil.copytree(SPEC, folder)
    lines = (folder / "values.csv").read_text().splitlines()
    (folder / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("power,")) + "\n")

    status, output = run_table(tmp_path, folder)
    assert status == 1
    assert "row power has no values" in capsys.readouterr().err
    assert not output.exists()

    status, output = run_table(tmp_path, folder, extra=["--partial"])
    assert status == 0
    power = cells(table_rows(output.read_text()), "power")
    assert power["source"] == "not measured"
    assert (power["min"], power["typ"], power["max"]) == ("", "", "")


def test_unit_that_differs_from_the_configuration_fails(tmp_path, capsys):
    folder = tmp_path / "spec"
    shutil.copytree(SPEC, folder)
    text = (folder / "values.csv").read_text().replace("power,tt,1.87,mW,", "power,tt,1.87,W,")
    (folder / "values.csv").write_text(text)
    status, _ = run_table(tmp_path, folder)
    assert status == 1
    assert "power is in 'W'" in capsys.readouterr().err


@pytest.mark.parametrize("values", [[-0.7, -0.9, -0.66], [-0.66, -0.9, -0.7]])
def test_worst_of_a_window_is_nearest_an_edge(values):
    spec = {"name": "intercept", "min": -0.95, "max": -0.65}
    assert characteristics.worst(values, spec) == -0.66


@pytest.mark.parametrize("extracted, kind", [
    ([], "schematic"),
    (["seigm_core"], "extracted seigm_core"),
    (["seigm_dac", "seigm_core"], "extracted seigm_dac, seigm_core"),
    (["seigm_core", "seigm_dac", "seigm_pair", "seigm_bias"], "extracted"),
])
def test_netlist_kind(extracted, kind):
    cells = ["seigm_bias", "seigm_pair", "seigm_dac", "seigm_core"]
    assert characteristics.netlist_kind(extracted, cells) == kind


def test_netlist_kind_without_a_cell_list():
    assert characteristics.netlist_kind(["seigm_core"], []) == "extracted seigm_core"


def test_cells_keep_the_configuration_order():
    _, _, _, cells = characteristics.read_config(ROOT / "signoff" / "seigm.toml", ROOT)
    assert cells == ["seigm_bias", "seigm_pair", "seigm_dac", "seigm_core"]


def test_every_project_row_has_words():
    _, rows, _, _ = characteristics.read_config(ROOT / "signoff" / "seigm.toml", ROOT)
    assert sorted(name for name in rows if name not in characteristics.WORDS) == []


# curves

def gram_bow(codes):
    centred = codes - codes.mean()
    return centred**2 - np.mean(centred**2)


@pytest.mark.parametrize("sign", [1, -1])
def test_deviation_of_a_bowed_line(sign):
    codes = np.arange(2, 64).astype(float)
    bow = gram_bow(codes)
    gm = 4e-6 * codes + sign * 2.52e-6 / np.max(np.abs(bow)) * bow
    fitted, deviation = plots.deviation_pct(codes, gm)
    assert fitted[0] == 2 and fitted[-1] == 63
    assert np.max(np.abs(deviation)) == pytest.approx(1.0, rel=1e-6)
    assert np.sign(deviation[0]) == sign


def test_bandwidth_of_the_case():
    curves = plots.load_ac([SPEC])
    assert plots.bandwidth(*curves["ss_hot"]) == pytest.approx(1e7 + 5e6 * (200 - 250 / np.sqrt(2)) / 30)


def test_bandwidth_of_one_pole():
    frequency = np.logspace(4, 9, 2001)
    gm = 250 / np.sqrt(1 + (frequency / 13e6) ** 2)
    assert plots.bandwidth(frequency, gm) == pytest.approx(13e6, rel=1e-4)


def test_missing_plot_data_fails_and_writes_nothing(tmp_path, capsys):
    folder = tmp_path / "spec"
    shutil.copytree(SPEC, folder)
    shutil.rmtree(folder / "model")
    out = tmp_path / "plots"
    status = plots.main([str(folder), "--gds", str(tmp_path / "none.gds"), "--out", str(out), "--run", "case"])
    assert status == 1
    assert "no nominal model run" in capsys.readouterr().err
    assert not out.exists()


def test_only_the_named_plots(tmp_path):
    out = tmp_path / "plots"
    status = plots.main([str(SPEC), "--out", str(out), "--run", "case", "--only", "gm_code,thd_model"])
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == ["gm_code.png", "thd_model.png"]


def test_every_plot_from_the_cases(tmp_path):
    import klayout.db

    # a two-box cell on Metal1 and Metal2 stands in for the drawn core
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(8, 0)).insert(klayout.db.DBox(0, 0, 30, 20))
    cell.shapes(layout.layer(10, 0)).insert(klayout.db.DBox(5, 5, 25, 15))
    gds = tmp_path / "box.gds"
    layout.write(str(gds))

    out = tmp_path / "plots"
    status = plots.main([str(SPEC), "--gds", str(gds), "--out", str(out), "--run", "case"])
    assert status == 0
    written = sorted(path.name for path in out.iterdir())
    assert written == sorted(f"{name}.png" for name in plots.PLOTS)
    for path in out.iterdir():
        assert 0 < path.stat().st_size < plots.LARGEST_FILE


def test_sample_runs_are_left_out(tmp_path):
    for name in ("tt", "tt_sample_1", "ff_cold", "ff_cold_sample_12"):
        (tmp_path / "gmcode" / name).mkdir(parents=True)
    assert list(plots.nominal_runs([tmp_path], "gmcode")) == ["tt", "ff_cold"]


def test_one_corner_in_two_folders_fails(tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder / "ac" / "ss_hot").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="ac at ss_hot is in both"):
        plots.nominal_runs([tmp_path / "first", tmp_path / "second"], "ac")
