# ------------------------------------------------------------------------------
# test_trim_bench.py    the trim bench's own checks, on a stand-in session
# ------------------------------------------------------------------------------

import pytest

from atavist import trim_bench
from atavist.measure import MeasureError


class StandIn:
    """Answers the probes of the mismatch draw from a list, one reply per print."""

    def __init__(self, replies):
        self.replies, self.lines = list(replies), []

    def command(self, line):
        self.lines.append(line)
        return []

    def values(self, line):
        self.lines.append(line)
        return self.replies.pop(0)


def draw(first, second):
    return dict(zip(trim_bench.MISMATCH_PROBES, (first, second)))


def test_steady_draw_is_counted_and_seed_set_before_every_reset(tmp_path):
    session = StandIn([draw(0.93, 1.04)] * 3)
    sample = trim_bench.Sample(session, 7, tmp_path)
    for _ in range(3):
        sample.apply(2.5, 27, offs_i=1)
    assert sample.checks == 3
    resets = [index for index, line in enumerate(session.lines) if line == "reset"]
    assert all(session.lines[index - 1] == "setseed 7" for index in resets)
    assert all(session.lines[index + 1] == "option temp=27" for index in resets)


def test_changed_draw_fails(tmp_path):
    session = StandIn([draw(0.93, 1.04), draw(0.93, 1.05)])
    sample = trim_bench.Sample(session, 7, tmp_path)
    sample.apply(2.5, 27)
    with pytest.raises(MeasureError, match="changed"):
        sample.apply(2.5, 27)


def test_missing_probe_fails(tmp_path):
    session = StandIn([{trim_bench.MISMATCH_PROBES[0]: 1.0}])
    with pytest.raises(MeasureError, match="not in the circuit"):
        trim_bench.Sample(session, 7, tmp_path).apply(2.5, 27)
