# ------------------------------------------------------------------------------
# test_offset_drift.py    the drift bench's search, reads and summary
# ------------------------------------------------------------------------------

import math

import pytest

from atavist import offset_drift, trim_bench
from atavist.measure import MeasureError


class Linear:
    """A stand-in sample whose offset is a temperature-dependent base plus code times step, in volts."""

    def __init__(self, base, step=3.9e-3):
        self.base, self.step, self.reads = base, step, []

    def offsets(self, codes, vdd, temp, gains):
        self.reads.append((dict(codes), vdd, temp, dict(gains)))
        return {channel: self.base[channel][temp] + codes[channel] * self.step for channel in ("i", "q")}


BASE = {"i": {27.0: 14.4e-3, -20.0: 23.8e-3, 85.0: 4.1e-3},
        "q": {27.0: -8.0e-3, -20.0: -8.5e-3, 85.0: -6.0e-3}}


def values(lines):
    return {name: float(value) for name, value in (line.split() for line in lines)}


def test_drift_finds_codes_at_27c_and_holds_them_at_both_ends():
    sample = Linear(BASE)
    found = values(offset_drift.drift(sample, 2.625))
    # I: 14.4 mV needs code -4 (14.4 - 15.6 = -1.2 mV); Q: -8.0 mV needs +2 (-0.2 mV)
    assert (found["code_i"], found["code_q"]) == (-4, 2)
    assert found["untrimmed_i_mv"] == pytest.approx(14.4)
    assert found["residual_i_mv"] == pytest.approx(-1.2)
    assert found["move_i_mv_minus20c"] == pytest.approx(9.4)
    assert found["move_i_mv_85c"] == pytest.approx(-10.3)
    assert found["after_i_mv_minus20c"] == pytest.approx(23.8 - 15.6)
    assert found["after_i_mv_85c"] == pytest.approx(4.1 - 15.6)
    assert found["after_q_mv_85c"] == pytest.approx(-6.0 + 7.8)
    # the search runs at 27 C and 2.5 V, the ends at the corner's supply, all at gain code 8
    assert {(vdd, temp) for _, vdd, temp, _ in sample.reads} == {(2.5, 27.0), (2.625, -20.0), (2.625, 85.0)}
    assert all(gains == {"i": 8, "q": 8} for *_, gains in sample.reads)


def test_drift_refuses_a_search_that_does_not_start_at_code_0(monkeypatch):
    real = offset_drift.trim.offset_search

    def shifted(measure):
        found = real(measure)
        found.history[0] = ({"i": 1, "q": 0}, found.history[0][1])
        return found

    monkeypatch.setattr(offset_drift.trim, "offset_search", shifted)
    with pytest.raises(MeasureError, match="code 0"):
        offset_drift.drift(Linear(BASE), 2.625)


def test_worst_keeps_the_largest_magnitude_in_both_orders():
    entries = [("a", 3.0), ("b", -7.5), ("c", 7.0)]
    assert offset_drift.worst(entries) == ("b", -7.5)
    assert offset_drift.worst(entries[::-1]) == ("b", -7.5)
    assert offset_drift.worst([("x", 2.0), ("y", -2.0)]) == ("x", 2.0)
    with pytest.raises(MeasureError):
        offset_drift.worst([])


def test_spread_is_the_rms_about_zero():
    assert offset_drift.spread([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(MeasureError):
        offset_drift.spread([])


def write_sample(folder, seed, lines):
    path = folder / f"fast_cold_sample_{seed}"
    path.mkdir()
    (path / offset_drift.RESULT).write_text("".join(line + "\n" for line in lines))


def test_summary_reads_every_sample_and_counts_the_misses(tmp_path, capsys):
    write_sample(tmp_path, 1, offset_drift.drift(Linear(BASE), 2.625))
    calm = {channel: {temp: value / 3 for temp, value in ends.items()} for channel, ends in BASE.items()}
    write_sample(tmp_path, 2, offset_drift.drift(Linear(calm), 2.625))
    offset_drift.summary(tmp_path, "fast_cold", 2)
    text = capsys.readouterr().out
    assert "largest -10.30 mV (sample 1 I at 85 C)" in text
    assert "largest -11.50 mV (sample 1 I at 85 C); 1 of 8 reads past 10 mV" in text


def test_summary_fails_on_a_missing_sample_field_or_number(tmp_path):
    lines = offset_drift.drift(Linear(BASE), 2.625)
    write_sample(tmp_path, 1, lines)
    with pytest.raises(MeasureError, match="missing"):
        offset_drift.summary(tmp_path, "fast_cold", 2)
    write_sample(tmp_path, 2, [line for line in lines if not line.startswith("after_q_mv_85c")])
    with pytest.raises(MeasureError, match="after_q_mv_85c"):
        offset_drift.summary(tmp_path, "fast_cold", 2)
    (tmp_path / "fast_cold_sample_2" / offset_drift.RESULT).write_text("move_i_mv_85c minus-ten\n")
    with pytest.raises(MeasureError):
        offset_drift.summary(tmp_path, "fast_cold", 2)


def test_largest_move_of_the_trim_bench_in_both_orders():
    assert trim_bench.largest_move({"i": 14.42, "q": 2.0}, {"i": 23.79, "q": -1.0}) == ("i", pytest.approx(9.37))
    assert trim_bench.largest_move({"i": 2.0, "q": 14.42}, {"i": -1.0, "q": 4.14}) == ("q", pytest.approx(10.28))
    with pytest.raises(MeasureError):
        trim_bench.largest_move({"i": 1.0}, {"i": 2.0, "q": 3.0})


def test_publish_writes_and_prints_every_line(tmp_path, capsys):
    import time
    trim_bench.publish(tmp_path, "result.txt", ["a_mv 1.5000", "b 2"], time.process_time(), ["elapsed time 3 s"])
    assert (tmp_path / "result.txt").read_text() == "a_mv 1.5000\nb 2\n"
    text = capsys.readouterr().out
    assert "a_mv = 1.5000\nb = 2\n" in text and "ngspice: elapsed time 3 s" in text
    with pytest.raises(ValueError):
        trim_bench.publish(tmp_path, "result.txt", ["a garbled line"], time.process_time(), [])


class Session:
    def __init__(self):
        self.log, self.closed = ["> tran"], False

    def command(self, line):
        return ["Total elapsed time (seconds) = 4.2"]

    def close(self):
        self.closed = True


class Stand:
    def __init__(self):
        self.session = Session()


def test_measure_sample_keeps_the_log_and_ends_on_a_failed_measurement(tmp_path, monkeypatch):
    sample = Stand()
    monkeypatch.setattr(trim_bench, "start_sample", lambda bench, deck: (tmp_path, sample))
    folder, lines, analysis = trim_bench.measure_sample("drift", "drift", lambda s: ["x 1"])
    assert (folder, lines, analysis) == (tmp_path, ["x 1"], ["Total elapsed time (seconds) = 4.2"])
    assert sample.session.closed and (tmp_path / "drift_session.log").read_text() == "> tran"

    def broken(s):
        raise MeasureError("no offset")

    with pytest.raises(SystemExit, match="drift failed: no offset"):
        trim_bench.measure_sample("drift", "drift", broken)
