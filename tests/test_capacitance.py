import pytest

from measure import capacitance
from measure.table import MeasureError

NETS = [net for pair in capacitance.PAIRS for net in pair]


def netlist(values, coupled=None, cell="seigm_core"):
    """A subcircuit with one capacitor to vss for each net, in fF, and couplings to stack_gate."""
    coupled = coupled or {net: 1.0 for pair in capacitance.COUPLED for net in pair}
    lines = [f".subckt {cell} vdd vss sqa sqb", "X0 sqa vss vss vss sg13_hv_nmos w=1u l=1u"]
    for index, net in enumerate(NETS):
        lines.append(f"Cw{index} {net} vss {values.get(net, 10.0)}f")
    for index, (net, value) in enumerate(coupled.items()):
        lines.append(f"Cg{index} stack_gate {net} {value * 1e-15:e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def figures(text):
    return capacitance.match(capacitance.capacitors(capacitance.subcircuit(text, "seigm_core")))


def test_equal_sides_give_zero():
    result, _ = figures(netlist({}))
    assert result["cap_ab_worst_pct"] == pytest.approx(0)
    assert result["cap_sqa_ff"] == pytest.approx(11.0)
    assert result["cap_ped_a_ff"] == pytest.approx(10.0)


@pytest.mark.parametrize("larger, smaller", [("ped_source_a", "ped_source_b"), ("ped_source_b", "ped_source_a")])
def test_worst_pair_in_either_order(larger, smaller):
    result, where = figures(netlist({"sum_a": 10.5, larger: 20.0, smaller: 10.0}))
    assert result["cap_ab_worst_pct"] == pytest.approx(100.0)
    assert where == "ped_source_a/ped_source_b"


@pytest.mark.parametrize("larger, smaller", [("copy_a", "copy_b"), ("copy_b", "copy_a")])
def test_worst_coupling_to_stack_gate(larger, smaller):
    coupled = {net: 2.0 for pair in capacitance.COUPLED for net in pair}
    coupled[larger] = 3.0
    values = {larger: 9.0, smaller: 10.0}
    result, where = figures(netlist(values, coupled))
    assert result[f"cap_{larger}_stack_gate_ff"] == pytest.approx(3.0)
    assert result["cap_ab_worst_pct"] == pytest.approx(50.0)
    assert where == "copy_a/copy_b to stack_gate"


def test_units_and_continuation_lines():
    text = netlist({}).replace("Cw0 sqa vss 10.0f", "Cw0 sqa\n+ vss 0.02p")
    result, _ = figures(text)
    assert result["cap_sqa_ff"] == pytest.approx(21.0)
    assert result["cap_ab_worst_pct"] == pytest.approx(100 * 10.0 / 11.0)


def test_other_subcircuits_are_ignored():
    text = netlist({"sqa": 40.0}, cell="seigm_pair") + netlist({})
    result, _ = figures(text)
    assert result["cap_sqa_ff"] == pytest.approx(11.0)


def test_net_without_capacitance_fails():
    text = "\n".join(line for line in netlist({}).splitlines() if " cross_b " not in line)
    with pytest.raises(MeasureError, match="cross_b"):
        figures(text)


def test_missing_coupling_fails():
    coupled = {net: 1.0 for pair in capacitance.COUPLED for net in pair}
    del coupled["sum_b"]
    with pytest.raises(MeasureError, match="sum_b and stack_gate"):
        figures(netlist({}, coupled))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        figures(netlist({}, cell="seigm_pair"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a value"):
        figures(netlist({}).replace("10.0f", "ten", 1))


def test_command_line(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(netlist({"cross_a": 11.0}))
    assert capacitance.main(["--netlist", str(path)]) == 0
    out = capsys.readouterr().out
    assert "cap_cross_a_ff = 11\n" in out
    assert "cap_ab_worst_pct = 10\n" in out


def test_missing_netlist_fails(tmp_path):
    assert capacitance.main(["--netlist", str(tmp_path / "none.spice")]) == 1
