# ------------------------------------------------------------------------------
# test_parallel.py    parallel MOS merged in an extraction
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from atavist import parallel
from atavist.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "parallel"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_units_merge_with_their_sides_summed():
    text, (before, after) = parallel.merge((CASES / "units.spice").read_text())
    assert (before, after) == (7, 3)
    found = devices(text)
    assert sorted(found) == ["X0", "X5", "X6"]
    nodes, values = found["X0"]
    assert nodes == ["s", "vb", "vss", "vss"]
    assert float(values["w"]) == pytest.approx(12e-6) and values["ng"] == "4"
    # X1 is turned round, so its source side (3p, 8u) lies on s, the drain of X0
    assert float(values["ad"]) == pytest.approx(6e-12) and float(values["pd"]) == pytest.approx(26e-6)
    assert float(values["as"]) == pytest.approx(10e-12) and float(values["ps"]) == pytest.approx(30e-6)
    assert values["l"] == "1u"


def test_other_lengths_gates_and_wires_are_kept():
    text, _ = parallel.merge((CASES / "units.spice").read_text())
    found = devices(text)
    assert found["X6"][1]["l"] == "2u" and found["X6"][1]["w"] == "3u"
    assert found["X5"][1]["w"] == "16u"
    assert "Cw0 p vss 1.5e-15" in text and "Cw1 s vb 2e-16" in text
    assert "X4" not in text


@pytest.mark.parametrize("first, second", [("ad=1p", "ad=7p"), ("ad=7p", "ad=1p")])
def test_unequal_units_sum_in_either_order(first, second):
    text = (".subckt c a g b\n"
            f"X0 a g b b sg13_hv_pmos {first} pd=1u as=1p ps=1u w=2u l=1u\n"
            f"X1 a g b b sg13_hv_pmos {second} pd=1u as=1p ps=1u w=2u l=1u\n.ends c\n")
    merged, _ = parallel.merge(text)
    assert float(devices(merged)["X0"][1]["ad"]) == pytest.approx(8e-12)


@pytest.mark.parametrize("line, message", [
    ("X0 s vb vss vss sg13_hv_nmos w=3x l=1u", "not a value"),
    ("X0 s vb vss vss sg13_hv_nmos l=1u", "has no w"),
    ("X0 s vb vss sg13_hv_nmos w=3u l=1u", "four nodes"),
])
def test_garbled_devices_fail(line, message):
    with pytest.raises(MeasureError, match=message):
        parallel.merge(f".subckt c s vb vss\n{line}\n.ends c\n")


def test_no_mos_or_continuations_fail():
    with pytest.raises(MeasureError, match="no MOS"):
        parallel.merge(".subckt c a b\nR0 a b 1k\n.ends c\n")
    with pytest.raises(MeasureError, match="continuation"):
        parallel.merge(".subckt c a b\nX0 a b a a sg13_hv_nmos\n+ w=1u l=1u\n.ends c\n")


def test_command_writes_the_merged_copy_and_refuses_a_missing_file(tmp_path):
    target = tmp_path / "merged" / "cell.spice"
    parallel.main([str(CASES / "units.spice"), str(target)])
    assert target.read_text().startswith("* Written by python3 -m atavist.parallel")
    with pytest.raises(SystemExit, match="missing"):
        parallel.main([str(tmp_path / "none.spice"), str(target)])


def test_floating_bodies_leave_by_the_star_mesh_transform():
    text = (".subckt cell a b vss\n"
            "X0 a b vss rppd l=17u w=0.5u\n"
            "Rfloat0 body 0 1e15\n"
            "Cw0 body a 40e-18\n"
            "Cw1 body b 60e-18\n"
            "Cw2 body vss 100e-18\n"
            "Cw3 a vss 1e-15\n"
            "Rfloat1 tiny 0 1e15\n"
            "Cw4 tiny a 1e-18\n"
            "Cw5 tiny b 1e-18\n"
            "Cw6 tiny vss 2e-18\n"
            "X1 b b vss vss sg13_hv_nmos w=1u l=1u\n"
            ".ends cell\n")
    lines, count = parallel.eliminate(text.splitlines())
    assert count == 2 and not any(line.startswith("Rfloat") for line in lines)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    # star 40, 60, 100 aF over 200 aF: a-b 12 aF, a-vss 20 aF, b-vss 30 aF
    assert caps[("a", "b")] == pytest.approx(12e-18)
    assert caps[("a", "vss")] == pytest.approx(1e-15 + 20e-18 + 0.5e-18)
    assert caps[("b", "vss")] == pytest.approx(30e-18 + 0.5e-18)
    assert lines[-1] == ".ends cell" and "X0 a b vss rppd l=17u w=0.5u" in lines


def test_a_new_coupling_under_an_attofarad_is_left_out():
    lines, _ = parallel.eliminate(["Rfloat0 body 0 1e15", "Cw0 body a 2e-18", "Cw1 body b 2e-18",
                                   "Cw2 body vss 96e-18", "R0 a b 1k"])
    caps = {tuple(line.split()[1:3]) for line in lines if line.startswith("C")}
    assert ("a", "b") not in caps and ("a", "vss") in caps


def test_a_node_that_a_device_touches_stays():
    lines, count = parallel.eliminate(["Rfloat0 n 0 1e15", "Cw0 n a 1e-15", "R0 n b 1k"])
    assert count == 0 and "Rfloat0 n 0 1e15" in lines
