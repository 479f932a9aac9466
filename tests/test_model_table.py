import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import model_table  # noqa: E402
from measure.table import read_figures  # noqa: E402
from model.params import CORE, DAC, PAIR, model_parameters, write_header  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
FIGURES = "gm_err_pct = 0.18\nthd150_db = -45.5\ndev_pct_fs = 0.54\ngm_ratio = 55.7\ng0_steps = -0.88\n"


def spec_folder(root, figures=FIGURES):
    parameters = model_parameters(
        read_figures(CASES / "pair.log", PAIR),
        read_figures(CASES / "dac.log", DAC),
        read_figures(CASES / "core.log", CORE),
    )
    for corner in model_table.CORNERS:
        folder = root / "model" / corner
        folder.mkdir(parents=True)
        write_header(parameters, folder / "seigm_params.svh", "the test cases")
        (folder / "command.log").write_text(figures)
        (folder / "model_gm.dat").write_text("code gm_us\n" + "".join(f"{code} {4 * code - 3.2:g}\n" for code in range(64)))
    return root


def test_table_has_every_corner_and_quantity(tmp_path):
    text = model_table.table(spec_folder(tmp_path), "a test run")
    assert text.startswith(".. written by doc/model_table.py from the model bench of a test run")
    for corner in model_table.CORNERS:
        assert f"     - {corner}\n" in text
    assert "   * - W5, weight of the MSB" in text
    assert "     - -45.5\n" in text
    assert "   * - Gm at code 0 (model)\n     - µS\n     - -3.2\n" in text


def test_missing_figure_fails(tmp_path):
    with pytest.raises(model_table.TableError, match="thd150_db"):
        model_table.table(spec_folder(tmp_path, FIGURES.replace("thd150_db = -45.5\n", "")), "a test run")


def test_garbled_parameter_fails(tmp_path):
    root = spec_folder(tmp_path)
    header = root / "model" / "ss_cold" / "seigm_params.svh"
    header.write_text(header.read_text().replace("localparam real KT = ", "localparam real KT = x"))
    with pytest.raises(model_table.TableError, match="KT"):
        model_table.table(root, "a test run")


def test_missing_corner_fails(tmp_path, capsys):
    root = spec_folder(tmp_path)
    (root / "model" / "ff_cold" / "seigm_params.svh").unlink()
    assert model_table.main([str(root), "--run", "a test run", "-o", str(tmp_path / "model.rst")]) == 1
    assert "ff_cold" in capsys.readouterr().err
    assert not (tmp_path / "model.rst").exists()


def test_missing_code_fails(tmp_path):
    root = spec_folder(tmp_path)
    gains = root / "model" / "tt" / "model_gm.dat"
    gains.write_text("\n".join(gains.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(model_table.TableError, match="64 codes"):
        model_table.table(root, "a test run")
