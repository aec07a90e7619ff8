# ------------------------------------------------------------------------------
# test_stress.py    device stress probes of the macro
# ------------------------------------------------------------------------------

from pathlib import Path

from atavist import stress

CASES = Path(__file__).parent / "cases" / "stress"


def test_flatten_resolves_ports_and_inner_nets():
    cells = stress.subcircuits([CASES / "circuits" / "atavist_quad.sp"])
    found = list(stress.flatten(cells, "atavist_quad", ["vdd", "0", "out"]))
    assert found == [
        ("npn13g2", "xdut.x1.xq1", ["vdd", "out", "xdut.x1.e1", "0"]),
        ("sg13_hv_nmos", "xdut.x1.xm1", ["vdd", "out", "0", "0"]),
        ("npn13g2", "xdut.xq2", ["out", "vdd", "0", "0"]),
    ]


def test_probe_lines_take_collector_minus_emitter():
    cells = stress.subcircuits([CASES / "circuits" / "atavist_quad.sp"])
    lines = stress.probe_lines(cells, "atavist_quad", ["vdd", "0", "out"])
    assert "let stress = vecmax(v(vdd) - v(xdut.x1.e1))" in lines
    assert "let stress = vecmax(v(out))" in lines
    assert "let stress = vecmax(abs(v(vdd) - v(out)))" in lines
    assert not any("v(0)" in line for line in lines)


def test_block_of_the_case_tree():
    lines = stress.block(CASES)
    assert lines[0] == stress.BEGIN and lines[-1] == stress.END


def test_p1db_deck_probes_are_current():
    deck = stress.ROOT / "benches" / "p1db.sp"
    text = deck.read_text()
    assert stress.replace(text, stress.block()) == text, "run python3 -m atavist.stress"
