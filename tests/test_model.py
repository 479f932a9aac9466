import math
from pathlib import Path

import pytest

from model.bench import agreement, flatten_paths, run_model
from measure.table import MeasureError, read_figures
from model.params import CORE, DAC, PAIR, main, model_parameters, single_pole

CASES = Path(__file__).parent / "cases" / "model"
CHANNEL = ["gm8_us", "gm32_us", "gm63_us"]


def parameters():
    return model_parameters(
        read_figures(CASES / "pair.log", PAIR),
        read_figures(CASES / "dac.log", DAC),
        read_figures(CASES / "core.log", CORE),
    )


def channel():
    return read_figures(CASES / "chord.log", CHANNEL)


def test_parameters_from_block_figures():
    values = parameters()
    assert values["GM1"] > 117.985e-6
    assert values["IC"] == pytest.approx(0.518382e-6)
    assert values["BIT_WEIGHT"][5] == pytest.approx((20.2002 + 0.518382) * 1e-6)
    assert 0 < values["CUBIC"] < 2
    assert values["POLE_HZ"] < 20.9063e6


def test_single_pole_of_equal_poles():
    assert single_pole(10.0, 10.0) == pytest.approx(10.0 * math.sqrt(math.sqrt(2) - 1))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_figures(tmp_path / "pair.log", PAIR)


def test_missing_figure_fails(tmp_path):
    text = (CASES / "pair.log").read_text().replace("gm1_us = 117.985\n", "")
    (tmp_path / "pair.log").write_text(text)
    with pytest.raises(MeasureError, match="no figure gm1_us"):
        read_figures(tmp_path / "pair.log", PAIR)


@pytest.mark.parametrize("garbled", ["1.17.985", "nan", "117.985uS"])
def test_garbled_figure_fails(tmp_path, garbled):
    text = (CASES / "pair.log").read_text().replace("gm1_us = 117.985", f"gm1_us = {garbled}")
    (tmp_path / "pair.log").write_text(text)
    with pytest.raises(MeasureError, match="gm1_us"):
        read_figures(tmp_path / "pair.log", PAIR)


def test_figure_printed_twice_differently_fails(tmp_path):
    text = (CASES / "core.log").read_text() + "ac63 = 2.2\n"
    (tmp_path / "core.log").write_text(text)
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures(tmp_path / "core.log", CORE)


def test_parameter_script_exits_nonzero_on_garbled_figure(tmp_path, capsys):
    text = (CASES / "dac.log").read_text().replace("ixa8_ua = 4.66131", "ixa8_ua = 4.661.31")
    (tmp_path / "dac.log").write_text(text)
    status = main(["--pair", str(CASES / "pair.log"), "--dac", str(tmp_path / "dac.log"),
                   "--core", str(CASES / "core.log"), "-o", str(tmp_path / "out")])
    assert status == 1
    assert "ixa8_ua" in capsys.readouterr().err
    assert not (tmp_path / "out" / "seigm_params.svh").exists()


def test_parameter_script_writes_the_header(tmp_path):
    status = main(["--pair", str(CASES / "pair.log"), "--dac", str(CASES / "dac.log"),
                   "--core", str(CASES / "core.log"), "-o", str(tmp_path)])
    assert status == 0
    header = (tmp_path / "seigm_params.svh").read_text()
    for name in ("GM1", "KT", "BIT_WEIGHT", "IC", "I0", "BOW", "CUBIC", "POLE_HZ"):
        assert f"localparam real {name}" in header


def test_model_agrees_with_the_transistors(tmp_path):
    assert agreement(run_model(parameters(), tmp_path, "the test cases"), channel()) <= 3


def test_model_with_kt_five_percent_high_fails_the_comparison(tmp_path):
    values = parameters()
    values["KT"] *= 1.05
    assert agreement(run_model(values, tmp_path, "the test cases, KT 5 % high"), channel()) > 3


# probes into drawn cells

FLAT = """.subckt seigm_dac vdd vss ixa
X0 net1 vbu vss vss sg13_hv_nmos w=1u l=1u
.ends
.subckt seigm vdd vss
xdac vdd vss sqa seigm_dac
.ends""".splitlines()

SCHEMATIC = """.subckt seigm_dac_unit out vbu
xsource mid vbu vss vss sg13_hv_nmos w=1u l=1u
.ends
.subckt seigm_dac vdd vss ixa
xunita5_0 groupa5 vbu seigm_dac_unit
.ends""".splitlines()


def test_probe_into_a_flat_cell_is_joined():
    deck = ["xdac vdd vss ixa seigm_dac", "save v(xdac.xunita5_0.mid) v(xdac.casa)"]
    assert flatten_paths(deck, FLAT)[1] == "save v(xdac.xunita5_0_mid) v(xdac.casa)"


def test_probe_into_a_schematic_is_kept():
    deck = ["xdac vdd vss ixa seigm_dac", "let u = v(xdac.xunita5_0.mid)"]
    assert flatten_paths(deck, SCHEMATIC) == deck


def test_probe_through_a_parent_is_joined_below_the_flat_cell():
    deck = ["xdut vdd vss seigm", "let u = v(xdut.xdac.xunita5_0.mid)"]
    assert flatten_paths(deck, FLAT)[1] == "let u = v(xdut.xdac.xunita5_0_mid)"


def test_unknown_instances_and_instance_lines_are_kept():
    deck = ["xdac vdd vss ixa seigm_dac", "let u = v(xother.a.b)", "xdac.a.b stays"]
    assert flatten_paths(deck, FLAT) == deck
