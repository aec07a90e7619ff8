# ------------------------------------------------------------------------------
# test_core_devices.py    switch names of aq_core in a netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from atavist import core_devices
from atavist.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "core_devices"


def test_schematic_names_by_role():
    table = core_devices.switches(ROOT / "circuits" / "aq_core.sp")
    assert table[("i", "pp")] == ["xq_i_pp_a", "xq_i_pp_b", "xq_i_pp_c", "xq_i_pp_d"]
    assert table[("q", "nn")] == ["xq_q_nn_a", "xq_q_nn_b", "xq_q_nn_c", "xq_q_nn_d"]
    assert len(table) == 8


def test_extracted_names_follow_the_nets_not_the_order():
    table = core_devices.switches(CASES / "extracted.spice")
    # written in reverse, so the last schematic switch (xq_q_nn_d) is X0
    assert table[("q", "nn")] == ["x0", "x1", "x2", "x3"]
    assert table[("i", "pp")] == ["x28", "x29", "x30", "x31"]
    assert "x90" not in {name for names in table.values() for name in names}


def test_crossed_roles_are_told_apart():
    table = core_devices.switches(CASES / "extracted.spice")
    # pn has b_in on e_ip, np has b_in on e_in
    assert set(table[("i", "pn")]).isdisjoint(table[("i", "np")])
    saves, sums = core_devices.emitter_lines(table, "xdut.xcore")
    assert sums[0].startswith("let ie_ip = -(@q.xdut.xcore.x28.qnpn13g2[ie]")
    assert all(sum_line.count("[ie]") == 8 for sum_line in sums)
    assert saves[0].count("[ie]") == 32


def test_roles_give_one_vbe_each():
    table = core_devices.switches(CASES / "extracted.spice")
    saves, lets = core_devices.role_lines(table, "xcore")
    assert "let vbe_i_pp = @q.xcore.x28.qnpn13g2[vbe]" in lets
    assert "let vbe_q_nn = @q.xcore.x0.qnpn13g2[vbe]" in lets
    assert saves[0].count("[vbe]") == 8


def test_missing_switch_fails():
    with pytest.raises(MeasureError, match="3 switches"):
        core_devices.switches(CASES / "one_missing.spice")


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="four nodes"):
        core_devices.switches(CASES / "garbled.spice")


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        core_devices.switches(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt aq_other a b\n.ends aq_other\n")
    with pytest.raises(MeasureError, match="no subcircuit aq_core"):
        core_devices.switches(other)


def test_includes_are_written(tmp_path):
    core_devices.write(CASES / "extracted.spice", tmp_path)
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["block_npn_nodesets.inc", "core_ie_let.inc", "core_ie_save.inc", "core_vbe_let.inc",
                     "core_vbe_save.inc", "macro_ie_let.inc", "macro_ie_save.inc", "macro_npn_nodesets.inc"]
    assert "v(xdut.xcore.x28.t)=5" in (tmp_path / "macro_npn_nodesets.inc").read_text()
    assert "xdut.xcore.x28" in (tmp_path / "macro_ie_let.inc").read_text()


def test_nodesets_cover_every_drawn_npn_at_each_place(tmp_path):
    buffer = tmp_path / "aq_buffer.spice"
    buffer.write_text(".subckt aq_buffer in_p in_n out_p out_n vb_tail vdd vss\n"
                      "X0 col in_p out_p vss npn13g2 nx=4\nX7 ktp vb_tail tep vss npn13g2 nx=5\n"
                      "X3 vdd col vss rppd l=3.2u w=20u\n.ends aq_buffer\n")
    lines = core_devices.nodeset_lines({"aq_core": CASES / "extracted.spice", "aq_buffer": buffer})
    text = " ".join(lines)
    devices = core_devices.npn_devices(CASES / "extracted.spice")
    assert text.count("=5") == len(devices) + 4
    assert "v(xbuf_i.x0.t)=5" in text and "v(xbuf_q.x7.t)=5" in text and "xbuf_i.x3" not in text
    assert all(line.startswith(".nodeset v(") and line.count("=5") <= 8 for line in lines)


def test_nodesets_of_a_cell_without_npn_or_unknown_fail(tmp_path):
    empty = tmp_path / "aq_tia.spice"
    empty.write_text(".subckt aq_tia a b\n.ends aq_tia\n")
    with pytest.raises(MeasureError, match="no npn13G2 in aq_tia"):
        core_devices.nodeset_lines({"aq_tia": empty})
    with pytest.raises(MeasureError, match="not the netlist of a drawn cell"):
        core_devices.cell_of(tmp_path / "aq_offset_dac.spice")
