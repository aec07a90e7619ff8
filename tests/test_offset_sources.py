# ------------------------------------------------------------------------------
# test_offset_sources.py    offset by device group, on stand-in runs
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from atavist import offset_sources, trim_bench
from atavist.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "offset_sources"
MACRO, TIA = CASES / "macro.spice", CASES / "tia.spice"


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def test_groups_follow_the_nets_of_the_extracted_core():
    groups = offset_sources.device_groups(MACRO, TIA)
    assert len(groups["quad_i"]) == len(groups["quad_q"]) == len(groups["tia_pairs"]) == 16
    # the file lists the pairs first, so the switches start at X18
    assert "@q.xdut.xcore.x49.qnpn13g2[area]" in groups["quad_i"]
    assert "@q.xdut.xcore.x18.qnpn13g2[area]" in groups["quad_q"]
    assert "@q.xdut.xcore.x2.qnpn13g2[area]" in groups["tia_pairs"]
    assert groups["tia_tails"] == ["@q.xdut.xtia_i.xqt.qnpn13g2[area]", "@q.xdut.xtia_q.xqt.qnpn13g2[area]"]
    assert len(groups["buffers"]) == 6 and "@q.xdut.xbuf_q.xqtp.qnpn13g2[area]" in groups["buffers"]
    assert len(groups["bias"]) == 6 and "@q.xdut.xbias.xqtqn.qnpn13g2[area]" in groups["bias"]
    assert len(groups["npn"]) == 16 * 3 + 2 + 6 + 6 == len(set(groups["npn"]))
    chosen = offset_sources.witnesses(groups)
    assert len(chosen) == 12 and set(chosen) <= set(groups["npn"])


def test_a_missing_pair_device_fails(tmp_path):
    broken = tmp_path / "macro.spice"
    broken.write_text(MACRO.read_text().replace("X2 t_ip c_ip tail_i", "X2 t_ip c_ip tail_q"))
    with pytest.raises(MeasureError, match="3 TIA pair devices on t_ip/c_ip/tail_i"):
        offset_sources.device_groups(broken, TIA)


def test_a_stray_core_device_fails(tmp_path):
    broken = tmp_path / "macro.spice"
    broken.write_text(MACRO.read_text().replace(".ends aq_core", "X99 vdd b_ip e_ip vss npn13g2 nx=1\n.ends aq_core"))
    with pytest.raises(MeasureError, match="x99 is neither"):
        offset_sources.device_groups(broken, TIA)


def test_a_missing_cell_or_file_fails(tmp_path):
    empty = tmp_path / "tia.spice"
    empty.write_text(".subckt aq_tia a b\n.ends aq_tia\n")
    with pytest.raises(MeasureError, match="no npn13G2 in aq_tia"):
        offset_sources.device_groups(MACRO, empty)
    with pytest.raises(MeasureError, match="missing"):
        offset_sources.device_groups(MACRO, tmp_path / "none.spice")


def test_tail_copy_changes_the_four_resistors_only(tmp_path):
    copy = offset_sources.tail_netlist(MACRO, tmp_path).read_text()
    assert copy.count("l=1.9u") == 4
    assert "xrref eref vss vss rppd w=2.5u l=1.18u" in copy
    broken = tmp_path / "broken.spice"
    broken.write_text(MACRO.read_text().replace("xrtqn", "xrtqx"))
    with pytest.raises(MeasureError, match="expected"):
        offset_sources.tail_netlist(broken, tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(MACRO.read_text().replace("xrtip etip vss vss rppd w=10u l=1.18u", "xrtip etip vss vss rppd w=10u l=1.18"))
    with pytest.raises(MeasureError, match="um"):
        offset_sources.tail_netlist(garbled, tmp_path)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_peak_about_the_mean_of_the_last_window():
    time = np.linspace(0, 40e-12, 4001)
    signal = 1.8 + 0.2 * np.sin(2 * np.pi * 240e9 * time) + np.where(time < 10e-12, 0.5, 0)
    assert offset_sources.peak(time, signal, 25e-12) == pytest.approx(0.2, rel=1e-3)


def test_shares_known_answer_and_sign():
    readings = [{"none": -60.0, "quad_i": -30.0}, {"none": 40.0, "quad_i": 50.0}]
    share, rms = offset_sources.shares(readings, "quad_i")
    assert list(share) == pytest.approx([0.5, -0.25])
    assert rms == pytest.approx(math.sqrt((30 ** 2 + 10 ** 2) / (60 ** 2 + 40 ** 2)))
    with pytest.raises(MeasureError):
        offset_sources.shares([], "quad_i")
    with pytest.raises(MeasureError):
        offset_sources.shares([{"none": 0.0, "quad_i": 1.0}], "quad_i")


def test_seed_list():
    assert offset_sources.listed(38, "38,10")
    assert not offset_sources.listed(5, "38,10")
    assert offset_sources.listed(5, "")
    with pytest.raises(MeasureError):
        offset_sources.listed(5, "38;10")


def test_nominal_areas_refuse_a_draw():
    offset_sources.nominal_areas({"a": 0.0, "b": 1.0})
    with pytest.raises(MeasureError, match="mismatch draw"):
        offset_sources.nominal_areas({"a": 0.0, "b": 1.03})


def test_ptat_ratio():
    assert offset_sources.ptat_ratio(-20) == pytest.approx(253.15 / 300.15)
    assert offset_sources.ptat_ratio(85) > 1


# ------------------------------------------------------------------------------
# Alters around each reset
# ------------------------------------------------------------------------------

class StandIn:
    """Areas that a reset sets back to the draw and an alter changes, as ngspice does."""

    def __init__(self, drawn, stuck=()):
        self.drawn, self.areas, self.stuck, self.lines = dict(drawn), dict(drawn), set(stuck), []

    def command(self, line):
        self.lines.append(line)
        if line == "reset":
            self.areas = dict(self.drawn)
        elif line.startswith("alter "):
            probe, value = line[len("alter "):].split(" = ")
            if probe not in self.stuck:
                self.areas[probe] = float(value)
        return []

    def values(self, line):
        self.lines.append(line)
        return {probe: self.areas[probe] for probe in line.split()[1:] if probe in self.areas}


DRAWN = {trim_bench.MISMATCH_PROBES[0]: 0.93, trim_bench.MISMATCH_PROBES[1]: 1.04, "@q.x.a[area]": 1.12,
         "@q.x.b[area]": 0.88}


def altered(session, tmp_path):
    base = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    return offset_sources.Altered(base, ["@q.x.a[area]", "@q.x.b[area]"], ["v(xdut.b_ip)"])


def test_alters_are_made_again_after_every_reset(tmp_path):
    session = StandIn(DRAWN)
    sample = altered(session, tmp_path)
    sample.set_areas({"@q.x.a[area]": 1}, "a at 1")
    sample.apply(2.5, 27)
    sample.apply(2.5, -20)
    resets = [index for index, line in enumerate(session.lines) if line == "reset"]
    assert len(resets) == 2
    for index in resets:
        assert "alter @q.x.a[area] = 1" in session.lines[index:index + 8]
    assert session.lines[-1] == "save v(xdut.b_ip)"
    assert "@q.x.a[area] 1.12000 -> 1.00000" in sample.record[-1]
    assert "@q.x.b[area] 0.88000 -> 0.88000" in sample.record[-1]


def test_an_alter_that_does_not_take_fails(tmp_path):
    sample = altered(StandIn(DRAWN, stuck={"@q.x.a[area]"}), tmp_path)
    sample.set_areas({"@q.x.a[area]": 1}, "a at 1")
    with pytest.raises(MeasureError, match="after its alter"):
        sample.apply(2.5, 27)


def test_a_draw_that_moves_between_resets_fails(tmp_path):
    session = StandIn(DRAWN)
    sample = altered(session, tmp_path)
    sample.apply(2.5, 27)
    session.drawn["@q.x.b[area]"] = 0.95
    with pytest.raises(MeasureError, match="after the reset"):
        sample.apply(2.5, 27)


def test_an_unknown_probe_fails(tmp_path):
    sample = altered(StandIn(DRAWN), tmp_path)
    sample.watched.append("@q.x.none[area]")
    with pytest.raises(MeasureError, match="not in the circuit"):
        sample.apply(2.5, 27)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def write_sample(folder, seed, offsets, without, temperatures):
    """A result file; `without` gives {group: {channel: offset}}, and any group left out removes nothing."""
    lines = []
    for channel, value in offsets.items():
        lines.append(f"offset_{channel}_mv {value}")
        for group, _ in offset_sources.GROUPS:
            lines.append(f"offset_{channel}_mv_without_{group} {without.get(group, offsets)[channel]}")
        for celsius, scale in temperatures.items():
            label = offset_sources.temperature_label(celsius)
            lines.append(f"offset_{channel}_mv_{label} {value * scale}")
            for group in offset_sources.TEMPERATURE_GROUPS:
                lines.append(f"offset_{channel}_mv_without_{group}_{label} {without.get(group, offsets)[channel] * scale}")
    path = folder / f"slow_cold_sample_{seed}"
    path.mkdir()
    (path / offset_sources.RESULT).write_text("\n".join(lines) + "\n")


def test_summary_tables(tmp_path, capsys):
    without = {"quad_i": {"i": -30.0, "q": 50.0}, "npn": {"i": -5.0, "q": 2.0}}
    write_sample(tmp_path, 38, {"i": -60.0, "q": 40.0}, without, {-20.0: 0.98, 85.0: 1.02})
    offset_sources.summary(tmp_path, "slow_cold", [38])
    text = capsys.readouterr().out
    rms = math.sqrt((30 ** 2 + 10 ** 2) / (60 ** 2 + 40 ** 2))
    assert "-30.00 (+50%)" in text and "+50.00 (-25%)" in text and f"{rms:11.0%}" in text
    assert "-5.00 (+92%)" in text and "+2.00 (+95%)" in text
    # quad I is the I channel's own quad and the Q channel's other quad
    own = next(line for line in text.splitlines() if line.startswith("own quad"))
    other = next(line for line in text.splitlines() if line.startswith("other quad"))
    assert "-30.00 (+50%)" in own and "+40.00 ( +0%)" in own
    assert "-60.00 ( +0%)" in other and "+50.00 (-25%)" in other
    parts = text.split("at -20, 27 and 85 C")[1]
    assert "-29.4/-30.0/-30.6" in parts and "-9.8/-10.0/-10.2" in parts
    assert "-58.80 (0.980)" in text and "PTAT 0.843" in text
    with pytest.raises(MeasureError, match="missing"):
        offset_sources.summary(tmp_path, "slow_cold", [38, 10])


def test_summary_refuses_a_short_file(tmp_path):
    write_sample(tmp_path, 38, {"i": -60.0, "q": 40.0}, {}, {-20.0: 1.0, 85.0: 1.0})
    path = tmp_path / "slow_cold_sample_38" / offset_sources.RESULT
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "without_bias" not in line))
    with pytest.raises(MeasureError, match="lacks offset_i_mv_without_bias"):
        offset_sources.summary(tmp_path, "slow_cold", [38])
