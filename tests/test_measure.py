import math
from pathlib import Path

import numpy as np
import pytest

from measure import channel, linearity, oplog, spectrum, stress
from measure.table import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
CODES = np.arange(2, 64)


def gram_bow(codes):
    """Second-order shape with zero mean and zero slope over the codes, so the best-fit line ignores it."""
    centred = codes - codes.mean()
    return centred**2 - np.mean(centred**2)


def write_gmcode(folder, codes, gm, vstep=0.05):
    rows = ["code vdp vdn idp idn"]
    for code, value in zip(codes, gm):
        rows.append(f"{code} {vstep} {-vstep} {value * vstep} {-value * vstep}")
    (folder / "gmcode.dat").write_text("\n".join(rows) + "\n")


# Gm against code

def test_bowed_line_deviation():
    line = 4e-6 * CODES
    bow = 2.52e-6 / 610 * gram_bow(CODES)
    figures = linearity.code_linearity(CODES, line + bow)
    assert figures["dev_pct_fs"] == pytest.approx(1.0, abs=1e-4)
    assert figures["gm_fs_us"] == pytest.approx(252 + 2.52, rel=1e-9)
    assert figures["intercept_steps"] == pytest.approx(0, abs=1e-9)


def test_straight_line_with_offset_gives_ratio_and_intercept():
    gm = 4e-6 * (CODES + 0.5)
    figures = linearity.code_linearity(CODES, gm)
    assert figures["dev_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert figures["gm_ratio"] == pytest.approx(63.5 / 2.5)
    assert figures["intercept_steps"] == pytest.approx(0.5)
    assert figures["chord_steps"] == pytest.approx(0.5)


def test_chord_intercept_ignores_a_bow_that_vanishes_at_both_ends():
    # Gm = K(c - 0.8) plus a bow that is zero at codes 2 and 63, so only the chord gives -0.8 exactly
    bow = 2e-9 * (CODES - 2) * (63 - CODES)
    figures = linearity.code_linearity(CODES, 4e-6 * (CODES - 0.8) + bow)
    assert figures["chord_steps"] == pytest.approx(-0.8, abs=1e-9)
    assert figures["intercept_steps"] > -0.8 + 0.1


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_worst_deviation_is_picked_in_either_order(first, second):
    # a second difference (+a, -2a, +a) has zero mean and zero slope, so each peaks at 2a off the line
    gm = 4e-6 * CODES.astype(float)
    for start, size in ((10, first), (50, second)):
        index = start - 2
        gm[index:index + 3] += size * np.array([1, -2, 1])
    figures = linearity.code_linearity(CODES, gm)
    assert figures["dev_pct_fs"] == pytest.approx(100 * 2 * max(first, second) / 252e-6, rel=1e-6)


def test_reversed_sign_is_reported(tmp_path, capsys):
    write_gmcode(tmp_path, CODES, -4e-6 * CODES)
    assert linearity.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "swapped" in out
    assert "gm_fs_us = -252" in out
    deviation = float(out.split("dev_pct_fs = ")[1].split()[0])
    assert 0 <= deviation < 1e-9


def test_positive_gm_from_file(tmp_path, capsys):
    write_gmcode(tmp_path, CODES, 4e-6 * CODES)
    assert linearity.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gm_fs_us = 252\n" in out
    assert "gm_ratio = 31.5\n" in out
    assert "swapped" not in out


def test_missing_full_code_fails():
    with pytest.raises(MeasureError, match="code 63"):
        linearity.code_linearity(CODES[:-1], 4e-6 * CODES[:-1])


def test_missing_file_fails(tmp_path):
    assert linearity.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    write_gmcode(tmp_path, CODES, 4e-6 * CODES)
    path = tmp_path / "gmcode.dat"
    path.write_text(path.read_text().replace("1.4e-06", "1.4e-O6", 1).replace("\n", "\nnan 0 0 0 0\n", 1))
    assert linearity.main([str(tmp_path)]) == 1


def test_swapped_input_points_fail():
    table = {"code": [2, 63], "vdp": [-0.05, -0.05], "vdn": [0.05, 0.05], "idp": [0, 0], "idn": [1, 1]}
    with pytest.raises(MeasureError):
        linearity.gm_per_code(table)


# spectra

def sine_record(levels, f0=10e3, periods=2.3, dc=1e-3, seed=1):
    # uneven time steps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, size=int(periods * 4000)) * (periods / f0) / (periods * 4000)
    time = np.concatenate([[0], np.cumsum(steps)])
    value = dc + sum(level * np.sin(2 * np.pi * (k + 1) * f0 * time + 0.3 * k)
                     for k, level in enumerate(levels))
    return time, value


def test_thd_of_known_harmonics():
    levels = [10e-6, 0.1e-6, 0.05e-6, 0, 0.02e-6]
    time, value = sine_record(levels)
    start = spectrum.last_periods_start(time, 10e3, 2)
    amplitudes = spectrum.harmonic_amplitudes(time, value, 10e3, start, 2)
    expected = 20 * math.log10(math.sqrt(0.1**2 + 0.05**2 + 0.02**2) / 10)
    assert spectrum.thd_db(amplitudes) == pytest.approx(expected, abs=0.1)
    assert amplitudes[0] == pytest.approx(10e-6, rel=1e-3)


def test_thd_in_a_file(tmp_path, capsys):
    time, value = sine_record([1.0, 0.01])
    rows = ["time id"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, value)]
    (tmp_path / "thd.dat").write_text("\n".join(rows) + "\n")
    assert spectrum.main([str(tmp_path), "--periods", "2"]) == 0
    assert "thd_db = -40" in capsys.readouterr().out


def test_window_outside_record_fails():
    time, value = sine_record([1.0], periods=1.5)
    with pytest.raises(MeasureError):
        spectrum.harmonic_amplitudes(time, value, 10e3, 0.0, 2)


def test_part_period_fails():
    time, value = sine_record([1.0])
    with pytest.raises(MeasureError):
        spectrum.harmonic_amplitudes(time, value, 10e3, 0.0, 1.5)


# tracking against code

@pytest.mark.parametrize("a32, a8, worst", [(0.52, 8 / 63 + 0.001, 32), (32 / 63, 8 / 63 + 0.03, 8)])
def test_tracking_error_picks_the_worse_code(a32, a8, worst):
    error, code = channel.tracking_error({63: 2.0, 32: 2 * a32, 8: 2 * a8})
    assert code == worst
    expected = 100 * max(abs(a32 - 32 / 63), abs(a8 - 8 / 63))
    assert error == pytest.approx(expected)


def test_tracking_error_from_a_record(tmp_path, capsys):
    f0 = 10e3
    time = np.linspace(0, 400e-6, 40001)
    amplitude = np.where(time < 150e-6, 25e-6, np.where(time < 280e-6, 12.7e-6, 3.3e-6))
    value = amplitude * np.sin(2 * np.pi * f0 * time)
    (tmp_path / "channel.dat").write_text(
        "time id\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, value)))
    (tmp_path / "windows.dat").write_text("code start\n63 40e-6\n32 170e-6\n8 290e-6\n")
    assert channel.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    expected = 100 * max(abs(12.7 / 25 - 32 / 63), abs(3.3 / 25 - 8 / 63))
    assert f"track_err_fs = {expected:.6g}" in out


def test_tracking_without_full_code_fails():
    with pytest.raises(MeasureError):
        channel.tracking_error({32: 1.0, 8: 0.25})


def test_missing_windows_fail(tmp_path):
    (tmp_path / "channel.dat").write_text("time id\n0 0\n1e-4 0\n")
    assert channel.main([str(tmp_path)]) == 1


# device stress

def test_listing_stress_and_margin():
    devices = stress.parse_show((CASES / "show_listing.txt").read_text())
    assert len(devices) == 4
    worst = stress.stress(devices)
    assert worst["vgs_max_v"][0] == pytest.approx(2.4)
    assert worst["vds_max_v"] == (pytest.approx(2.5), "n.xdut.xpair.xm1.nsg1")
    assert worst["vgd_max_v"][0] == pytest.approx(1.6)
    margin, name = stress.saturation_margin(devices, "n.xdut.xcore.")
    assert margin == pytest.approx(1 - 0.261828)
    assert name == "n.xdut.xcore.xm1.nsg1"


def test_exclusion_moves_the_worst():
    devices = stress.parse_show((CASES / "show_listing.txt").read_text())
    worst = stress.stress(devices, exclude=["xpair"])
    assert worst["vds_max_v"][0] == pytest.approx(2.3)


def test_garbled_listing_fails():
    text = (CASES / "show_listing.txt").read_text().replace("0.263677", "0.26x677")
    with pytest.raises(MeasureError):
        stress.parse_show(text)
    short = (CASES / "show_listing.txt").read_text().replace("              0.261828", "")
    with pytest.raises(MeasureError):
        stress.parse_show(short)


def test_cut_names_keep_both_devices():
    text = (CASES / "show_listing.txt").read_text().replace("n.xdut.xpair.xm2.nsg1", "n.xdut.xcore.xm1.nsg1")
    devices = stress.parse_show(text)
    assert len(devices) == 4
    margin, name = stress.saturation_margin(devices, "n.xdut.xcore.xm1")
    assert margin == pytest.approx(0.8 - 1.08639)


def test_command_line_sets_and_margin(tmp_path, capsys):
    (tmp_path / "on.txt").write_text((CASES / "show_listing.txt").read_text())
    arguments = ["--folder", str(tmp_path), "--set", "on=on.txt", "--exclude", "xpair",
                 "--margin", "margin_core_mv=n.xdut.xcore.:on"]
    assert stress.main(arguments) == 0
    out = capsys.readouterr().out
    assert "on_vds_max_v = 2.3\n" in out
    assert "margin_core_mv = 738.172\n" in out
    assert stress.main(arguments + ["--set", "off=missing.txt"]) == 1


def test_listing_without_mos_fails():
    with pytest.raises(MeasureError):
        stress.parse_show(" Vsource: Independent voltage source\n     device  v1\n        vds  ?????????\n")


def test_read_table_rejects_short_rows(tmp_path):
    (tmp_path / "t.dat").write_text("a b\n1 2\n3\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "t.dat", ["a", "b"])


# device voltages with enable low

def test_terminal_peak_counts_the_body():
    devices = stress.parse_show((CASES / "show_listing_off.txt").read_text())
    assert len(devices) == 3
    peak, name = stress.terminal_peak(devices)
    # xm2: vds 3.1 and vsb 0.5 put 3.6 V from drain to body
    assert peak == pytest.approx(3.6)
    assert name == "n.xdut.xcore.xm2.nsg1"


@pytest.mark.parametrize("first, second", [(3.3, 2.0), (2.0, 3.3)])
def test_terminal_peak_in_either_order(first, second):
    devices = [("a", {"vds": first, "vdss": 0.1, "vgs": 0.0}), ("b", {"vds": second, "vdss": 0.1, "vgs": 0.0})]
    assert stress.terminal_peak(devices)[0] == pytest.approx(3.3)


def test_gate_to_drain_is_counted():
    devices = [("a", {"vds": -1.9, "vdss": 0.1, "vgs": 1.8})]
    assert stress.terminal_peak(devices)[0] == pytest.approx(3.7)


def test_margin_skips_devices_that_are_off():
    devices = stress.parse_show((CASES / "show_listing_off.txt").read_text())
    with pytest.raises(MeasureError):
        stress.saturation_margin(devices, "n.xdut.xcore.")
    on = devices + [("n.xdut.xcore.xm3.nsg1", {"vds": 0.5, "vdss": 0.2, "vgs": 0.9})]
    margin, name = stress.saturation_margin(on, "n.xdut.xcore.")
    assert margin == pytest.approx(0.3)
    assert name == "n.xdut.xcore.xm3.nsg1"


def test_margin_leaves_out_short_devices():
    devices = [("n.x.switch", {"vds": 0.01, "vdss": 0.5, "vgs": 3.3, "l": 0.6e-6}),
               ("n.x.unit", {"vds": 0.6, "vdss": 0.2, "vgs": 0.9, "l": 20e-6}),
               ("n.x.cascode", {"vds": 0.5, "vdss": 0.3, "vgs": 1.2, "l": 1e-6})]
    assert stress.saturation_margin(devices, "n.x.")[1] == "n.x.switch"
    margin, name = stress.saturation_margin(devices, "n.x.", longer_than=0.65e-6)
    assert margin == pytest.approx(0.2)
    assert name == "n.x.cascode"
    with pytest.raises(MeasureError):
        stress.saturation_margin(devices, "n.x.", longer_than=30e-6)
    with pytest.raises(MeasureError, match="no l listed"):
        stress.saturation_margin([("n.x.a", {"vds": 1, "vdss": 0.2, "vgs": 1})], "n.x.", longer_than=1e-6)


def test_voltage_figures_leave_out_short_devices():
    devices = [("n.x.switch", {"vds": 3.3, "vdss": 0.5, "vgs": 3.3, "l": 0.5e-6}),
               ("n.x.unit", {"vds": 0.6, "vdss": 0.2, "vgs": 0.9, "l": 20e-6})]
    assert stress.stress(devices)["vgs_max_v"] == (pytest.approx(3.3), "n.x.switch")
    assert stress.stress(devices, longer_than=0.65e-6)["vgs_max_v"] == (pytest.approx(0.9), "n.x.unit")


def test_other_devices_with_a_length_are_skipped():
    text = (CASES / "show_listing.txt").read_text() + (
        " Capacitor: Fixed capacitor\n"
        "     device           c.xdac.cw12\n"
        "        vds             ?????????\n"
        "       vdss             ?????????\n"
        "        vgs             ?????????\n"
        "          l                     0\n")
    assert len(stress.parse_show(text)) == 4


def test_length_row_is_read(tmp_path, capsys):
    text = (CASES / "show_listing.txt").read_text().replace(
        "        vgs                   2.4                   0.9                   2.4\n",
        "        vgs                   2.4                   0.9                   2.4\n"
        "          l                 6e-07                 3e-06                 5e-07\n").replace(
        "        vgs                   0.9\n", "        vgs                   0.9\n          l                 1e-06\n")
    (tmp_path / "on.txt").write_text(text)
    arguments = ["--folder", str(tmp_path), "--set", "on=on.txt", "--longer-than", "0.65",
                 "--margin", "margin_mv=n.xdut.xpair.:on"]
    assert stress.main(arguments) == 0
    out = capsys.readouterr().out
    assert "margin_mv = 2236.32\n" in out
    assert "on_vgs_max_v = 0.9\n" in out


def test_over_supply_from_the_command_line(tmp_path, capsys, monkeypatch):
    (tmp_path / "off.txt").write_text((CASES / "show_listing_off.txt").read_text())
    arguments = ["--folder", str(tmp_path), "--set", "off=off.txt", "--over-supply", "off_stress_mv=off"]
    assert stress.main(arguments + ["--vdd", "3.3"]) == 0
    assert "off_stress_mv = 300\n" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    assert stress.main(arguments) == 0
    assert "off_stress_mv = 0\n" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_VDD")
    assert stress.main(arguments) == 1


@pytest.mark.parametrize("over, figure", [(4e-5, "0"), (3e-4, "0.3")])
def test_over_supply_resolution(tmp_path, capsys, over, figure):
    listing = (CASES / "show_listing_off.txt").read_text().replace(
        "  3.1\n", f"  {3.1 + over:.9f}\n")
    (tmp_path / "off.txt").write_text(listing)
    arguments = ["--folder", str(tmp_path), "--set", "off=off.txt", "--over-supply", "off_stress_mv=off", "--vdd", "3.6"]
    assert stress.main(arguments) == 0
    assert f"off_stress_mv = {figure}\n" in capsys.readouterr().out


def test_peak_from_the_command_line(tmp_path, capsys):
    (tmp_path / "off.txt").write_text((CASES / "show_listing_off.txt").read_text())
    arguments = ["--folder", str(tmp_path), "--set", "off=off.txt", "--peak", "off_vmax_v=off"]
    assert stress.main(arguments) == 0
    out = capsys.readouterr().out
    assert "off_vmax_v = 3.6\n" in out
    assert "# off_vmax_v at n.xdut.xcore.xm2.nsg1\n" in out
    assert stress.main(["--folder", str(tmp_path), "--set", "off=off.txt", "--peak", "off_vmax_v=on"]) == 1


# operating point fallbacks

def test_fallback_after_the_marker_is_counted():
    text = (CASES / "oplog.txt").read_text()
    assert oplog.fallbacks_after(text, "off-state operating point") == 1


def test_fallback_before_the_marker_is_not_counted():
    text = (CASES / "oplog.txt").read_text()
    cut = text.split("off-state operating point")[0] + "off-state operating point\nNo. of Data Rows : 1\n"
    assert oplog.fallbacks_after(cut, "off-state operating point") == 0


def test_missing_or_repeated_marker_fails(tmp_path):
    text = (CASES / "oplog.txt").read_text()
    with pytest.raises(MeasureError):
        oplog.fallbacks_after(text, "enable low")
    with pytest.raises(MeasureError):
        oplog.fallbacks_after(text + "off-state operating point\n", "off-state operating point")
    assert oplog.main(["--folder", str(tmp_path), "--after", "off-state operating point"]) == 1


def test_within_keeps_one_block(tmp_path, capsys):
    (tmp_path / "on.txt").write_text((CASES / "show_listing.txt").read_text())
    arguments = ["--folder", str(tmp_path), "--set", "on=on.txt", "--within", "n.xdut.xcore."]
    assert stress.main(arguments) == 0
    out = capsys.readouterr().out
    assert "on_vds_max_v = 2.3\n" in out
    assert stress.main(["--folder", str(tmp_path), "--set", "on=on.txt", "--within", "n.xdut.xdac."]) == 1
