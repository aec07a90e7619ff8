# ------------------------------------------------------------------------------
# test_wiring.py    collector wiring capacitance reader
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import wiring  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def test_known_sums():
    figures = wiring.net_capacitance(read("wiring_known.spice"), wiring.COLLECTORS)
    assert figures["c_ip"] == pytest.approx(6.5)
    assert figures["c_in"] == pytest.approx(3.5)
    assert figures["c_qp"] == pytest.approx(10.0)
    assert figures["c_qn"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("c_ip", "c_qn"), ("c_qn", "c_ip")])
def test_largest_in_either_order(first, second, capsys, tmp_path):
    netlist = tmp_path / "order.spice"
    netlist.write_text(f"C0 {first} vss 3f\nC1 {second} vss 7f\nC2 c_in vss 1f\nC3 c_qp vss 1f\n")
    assert wiring.main(["wiring.py", str(netlist)]) == 0
    assert "collector_max_ff = 7.000" in capsys.readouterr().out


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable"):
        wiring.net_capacitance(read("wiring_garbled.spice"), wiring.COLLECTORS)


def test_missing_net_fails():
    with pytest.raises(ValueError, match="c_qn"):
        wiring.net_capacitance(["C0 c_ip vss 1f\n", "C1 c_in vss 1f\n", "C2 c_qp vss 1f\n"],
                               wiring.COLLECTORS)


def test_missing_file_fails(tmp_path):
    assert wiring.main(["wiring.py", str(tmp_path / "absent.spice")]) == 1


@pytest.mark.parametrize("first, second", [("out_p", "in_n"), ("in_n", "out_p")])
def test_named_nets_and_figure(first, second, capsys, tmp_path):
    netlist = tmp_path / "named.spice"
    netlist.write_text(f"C0 {first} vss 2f\nC1 {second} {first} 4f\nC2 in_p vss 0.5f\nC3 out_n vss 1f\n")
    assert wiring.main(["wiring.py", str(netlist), "--nets", "in_p,in_n,out_p,out_n", "--name", "tia"]) == 0
    printed = capsys.readouterr().out
    assert f"{first}_ff = 6.000" in printed
    assert f"{second}_ff = 4.000" in printed
    assert "tia_max_ff = 6.000" in printed


def test_option_without_value_fails(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text("C0 c_ip vss 1f\n")
    assert wiring.main(["wiring.py", str(netlist), "--nets"]) == 1
