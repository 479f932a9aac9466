import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "budget"

specification = importlib.util.spec_from_file_location("budget", ROOT / "doc" / "budget.py")
budget = importlib.util.module_from_spec(specification)
specification.loader.exec_module(budget)

DAC_SAMPLES = [0.0200463, 0.0496965, 0.0179566, 0.0608479, 0.0534556]
LINEARITY_SAMPLES = [0.941, 0.801, 0.853, 0.779, 0.902]


def spec_folder(tmp_path, case=None):
    """The good folder, with the files of a failing case laid over it."""
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "good", folder)
    if case:
        shutil.copytree(CASES / case, folder, dirs_exist_ok=True)
    return folder


def write_dac_samples(folder, values):
    for number, value in enumerate(values, start=1):
        (folder / "dac" / f"ss_hot_sample_{number}" / "run.log").write_text(f"inl_pct_fs = {value}\n")


def write_linearity_samples(folder, values):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"linearity,ss_hot sample {number},{value},% FS,extracted" for number, value in enumerate(values, 1)]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def table_rows(text):
    """Cells of each row of the list table, header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


# good folder

def test_good_folder_gives_every_share():
    rows = {share: (plan, value, bench, corner) for share, plan, value, bench, corner in budget.gather(CASES / "good")}
    assert rows["Input pair"][1] == pytest.approx(0.0112093)
    assert rows["Squarers"][1] == pytest.approx(0.532784)
    assert rows["Output mirrors"][1] == pytest.approx(0.258307)
    assert rows["Squarers and mirrors together"][1] == pytest.approx(0.790796)
    assert rows["DAC, nominal"][1] == pytest.approx(0.000219265)
    assert rows["DAC, worst of 5 mismatch samples"][1:] == (pytest.approx(0.0608479), "dac", "ss_hot, sample 4")
    assert rows["Sum of the shares"][1] == pytest.approx(0.0112093 + 0.790796 + 0.0608479)
    assert rows["Whole channel, nominal"][1] == pytest.approx(0.61034)
    # the tt and ss_cold samples are larger and must be passed over
    assert rows["Whole channel, worst of 5 mismatch samples"][1:] == (pytest.approx(0.941), "gmcode", "ss_hot, sample 1")
    assert rows["Input pair"][0] == "0.2"
    assert rows["Sum of the shares"][0] == "1.7"


def test_table_file(tmp_path, capsys):
    output = tmp_path / "budget.rst"
    assert budget.main([str(CASES / "good"), "--run", "signoff sim at ss_hot", "-o", str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[0] == ".. Written by doc/budget.py from signoff sim at ss_hot."
    rows = table_rows(text)
    assert rows[0] == ["Share", "Plan (% FS)", "Measured (% FS)", "Bench", "Corner"]
    assert len(rows) == 10
    assert all(len(row) == 5 for row in rows)
    measured = {row[0]: row[2] for row in rows[1:]}
    assert measured["Input pair"] == "0.011"
    assert measured["Squarers"] == "0.533"
    assert measured["DAC, nominal"] == "0.00022"
    assert measured["Sum of the shares"] == "0.863"
    assert measured["Whole channel, worst of 5 mismatch samples"] == "0.941"


# worst sample

@pytest.mark.parametrize("values", [DAC_SAMPLES, DAC_SAMPLES[::-1]])
def test_worst_dac_sample_in_either_order(tmp_path, values):
    folder = spec_folder(tmp_path)
    write_dac_samples(folder, values)
    rows = {row[0]: row for row in budget.gather(folder)}
    worst = rows["DAC, worst of 5 mismatch samples"]
    assert worst[2] == pytest.approx(0.0608479)
    assert worst[4] == f"ss_hot, sample {values.index(0.0608479) + 1}"


@pytest.mark.parametrize("values", [LINEARITY_SAMPLES, LINEARITY_SAMPLES[::-1]])
def test_worst_linearity_sample_in_either_order(tmp_path, values):
    folder = spec_folder(tmp_path)
    write_linearity_samples(folder, values)
    worst = budget.gather(folder)[-1]
    assert worst[2] == pytest.approx(0.941)
    assert worst[4] == f"ss_hot, sample {values.index(0.941) + 1}"


# gmcode from a second folder

def test_gmcode_from_second_folder(tmp_path):
    folder = spec_folder(tmp_path)
    second = tmp_path / "gmcode_spec"
    second.mkdir()
    shutil.move(folder / "gmcode", second / "gmcode")
    shutil.move(folder / "values.csv", second / "values.csv")
    with pytest.raises(budget.BudgetError, match="--gmcode"):
        budget.gather(folder)
    assert budget.gather(folder, second) == budget.gather(CASES / "good")


# missing and garbled inputs

def run_main(folder, tmp_path, capsys):
    output = tmp_path / "budget.rst"
    status = budget.main([str(folder), "--run", "a test", "-o", str(output)])
    return status, capsys.readouterr().err, output


def test_missing_figure_fails(tmp_path, capsys):
    status, error, output = run_main(spec_folder(tmp_path, "missing_figure"), tmp_path, capsys)
    assert status == 1
    assert "no figure mirror_bow_pct" in error
    assert not output.exists()


def test_garbled_number_fails(tmp_path, capsys):
    status, error, output = run_main(spec_folder(tmp_path, "garbled"), tmp_path, capsys)
    assert status == 1
    assert "code_bow_pct is not a number: '0.01l2093'" in error
    assert not output.exists()


@pytest.mark.parametrize("part", ["pair", "core/ss_hot", "dac/ss_hot", "dac/ss_hot_sample_3", "gmcode/ss_hot/post.log",
                                  "values.csv"])
def test_missing_run_fails(tmp_path, capsys, part):
    folder = spec_folder(tmp_path)
    path = folder / part
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    status, error, output = run_main(folder, tmp_path, capsys)
    assert status == 1
    assert error.startswith("budget: ")
    assert not output.exists()


def test_missing_linearity_sample_fails(tmp_path):
    folder = spec_folder(tmp_path)
    write_linearity_samples(folder, LINEARITY_SAMPLES[:4])
    with pytest.raises(budget.BudgetError, match="samples 1, 2, 3, 4 found, 1 to 5 expected"):
        budget.gather(folder)


@pytest.mark.parametrize("line, message", [
    ("linearity,ss_hot sample 3,0.853,% FS", "4 fields, 5 expected"),
    ("linearity,ss_hot sample 3,nan,% FS,extracted", "linearity is nan"),
    ("linearity,ss_hot sample 3,0.8S3,% FS,extracted", "linearity is not a number"),
    ("linearity,ss_hot sample 3,0.853,%,extracted", "linearity is in '%'"),
    ("linearity,ss_hot sample 2,0.853,% FS,extracted", "linearity has sample 2 twice"),
])
def test_bad_values_line_fails(tmp_path, line, message):
    folder = spec_folder(tmp_path)
    write_linearity_samples(folder, LINEARITY_SAMPLES)
    path = folder / "values.csv"
    path.write_text(path.read_text().replace("linearity,ss_hot sample 3,0.853,% FS,extracted", line))
    with pytest.raises(budget.BudgetError, match=message):
        budget.gather(folder)


def test_figure_printed_twice_with_different_values_fails(tmp_path):
    folder = spec_folder(tmp_path)
    with (folder / "core" / "ss_hot" / "run.log").open("a") as handle:
        handle.write("bow_pct = 0.5\n")
    with pytest.raises(budget.BudgetError, match="bow_pct is printed twice"):
        budget.gather(folder)


def test_empty_value_fails(tmp_path):
    folder = spec_folder(tmp_path)
    (folder / "dac" / "ss_hot" / "run.log").write_text("inl_pct_fs = \n")
    with pytest.raises(budget.BudgetError, match="inl_pct_fs is not a number"):
        budget.gather(folder)


def test_run_name_on_one_line(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.render(budget.gather(CASES / "good"), "first\nsecond")
