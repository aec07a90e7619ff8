# ------------------------------------------------------------------------------
# test_stress.py    device stress probes of the macro
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from atavist import stress

CASES = Path(__file__).parent / "cases" / "stress"
NETS = ["vdd", "0", "out"]


def case_cells():
    return stress.subcircuits([CASES / "circuits" / "atavist_quad.sp"])


def test_flatten_resolves_ports_and_inner_nets():
    found = list(stress.flatten(case_cells(), "atavist_quad", NETS))
    assert found == [
        ("npn13g2", "xdut.x1.xq1", ["vdd", "out", "xdut.x1.e1", "0"]),
        ("sg13_hv_nmos", "xdut.x1.xm1", ["vdd", "out", "0", "0"]),
        ("npn13g2", "xdut.xq2", ["out", "vdd", "0", "0"]),
    ]


def test_probe_lines_take_collector_minus_emitter():
    lines = stress.probe_lines(case_cells(), "atavist_quad", NETS)
    assert "let stress = vecmax(v(vdd) - v(xdut.x1.e1))" in lines
    assert "let stress = vecmax(v(out))" in lines
    assert "let stress = vecmax(abs(v(vdd) - v(out)))" in lines
    assert not any("v(0)" in line for line in lines)


def test_every_probe_updates_its_own_maximum():
    lines = stress.probe_lines(case_cells(), "atavist_quad", NETS)
    probes = [index for index, line in enumerate(lines) if line.startswith("let stress =")]
    assert len(probes) == 5
    for index in probes:
        target = "vce_max" if "abs(" not in lines[index] else "mos_vmax"
        assert lines[index + 1] == f"let {target} = {target} + (stress - {target}) * (stress gt {target})"


def test_repeated_terminal_pairs_are_probed_once():
    found, counts = stress.probes(case_cells(), "atavist_quad", NETS)
    assert counts == {"npn": 2, "mos": 1}
    assert len(found) == len(set(found))


def test_unlabelled_inner_net_of_a_drawn_cell_is_refused():
    cells = case_cells()
    lines = stress.probe_lines(cells, "atavist_quad", NETS)
    missing = stress.unlabelled(CASES, cells, NETS, lines, drawn={"inner"}, extracted="extracted")
    assert missing == [f"xdut.x1.e1 ({CASES / 'extracted/inner.spice'})"]
    assert stress.unlabelled(CASES, cells, NETS, lines, drawn={"nocell"}, extracted="extracted") == []


def test_missing_fixture_instance_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("* no macro here\nr1 a 0 1k\n")
    with pytest.raises(SystemExit):
        stress.macro_nets(fixture)


def test_include_is_current():
    path = stress.ROOT / stress.INCLUDE
    assert path.read_text() == stress.generate(), "run make stress"
