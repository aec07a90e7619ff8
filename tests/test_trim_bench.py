# ------------------------------------------------------------------------------
# test_trim_bench.py    the trim bench's own checks, on a stand-in session
# ------------------------------------------------------------------------------

import math
from pathlib import Path
import numpy as np
import pytest

from atavist import trim_bench
from atavist.measure import MeasureError


class StandIn:
    """Answers the probes of the mismatch draw from a list and writes a waveform for each transient."""

    def __init__(self, replies, waveform=None):
        self.replies, self.lines = list(replies), []
        self.waveform, self.stop = waveform, None

    def command(self, line):
        self.lines.append(line)
        if line.startswith("tran"):
            self.stop = float(line.split()[2])
        if line.startswith("wrdata"):
            time = np.arange(0, self.stop + 0.05e-12, 0.1e-12)
            vi, vq = self.waveform(time)
            np.savetxt(line.split()[1], np.column_stack((time, vi, vq)))
        return []

    def values(self, line):
        self.lines.append(line)
        return self.replies.pop(0)


def draw(first, second):
    return dict(zip(trim_bench.MISMATCH_PROBES, (first, second)))


CENTRE = {"i": 8, "q": 8}


def test_steady_draw_is_counted_and_seed_set_before_every_reset(tmp_path):
    session = StandIn([draw(0.93, 1.04)] * 3)
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    for _ in range(3):
        sample.apply(2.5, 27, offs_i=1)
    assert sample.checks == 3
    resets = [index for index, line in enumerate(session.lines) if line == "reset"]
    assert all(session.lines[index - 1] == "setseed 7" for index in resets)
    assert all(session.lines[index + 1] == "option temp=27" for index in resets)


def test_changed_draw_fails(tmp_path):
    session = StandIn([draw(0.93, 1.04), draw(0.93, 1.05)])
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    sample.apply(2.5, 27)
    with pytest.raises(MeasureError, match="changed"):
        sample.apply(2.5, 27)


def test_missing_probe_fails(tmp_path):
    session = StandIn([{trim_bench.MISMATCH_PROBES[0]: 1.0}])
    with pytest.raises(MeasureError, match="not in the circuit"):
        trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES).apply(2.5, 27)


def lo_only(time):
    """Offsets of +4 mV on I and -7 mV on Q under LO ripple, after a start-up step."""
    ripple = 3e-3 * np.cos(2 * np.pi * 480e9 * time)
    start = np.where(time < 0.05e-9, 0.05, 0.0)
    return 4e-3 + ripple + start, -7e-3 + ripple + start


def test_offsets_read_the_end_of_the_run_and_repeats_are_not_rerun(tmp_path):
    session = StandIn([draw(1.0, 1.0)] * 2, lo_only)
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    first = sample.offsets({"i": 0, "q": 0}, 2.5, 27, CENTRE)
    assert first["i"] == pytest.approx(4e-3, abs=1e-5)
    assert first["q"] == pytest.approx(-7e-3, abs=1e-5)
    assert sample.offsets({"i": 0, "q": 0}, 2.5, 27, CENTRE) == first
    sample.offsets({"i": 3, "q": -2}, 2.5, 27, CENTRE)
    assert sum(line.startswith("tran") for line in session.lines) == 2
    assert "alterparam offs_q = -2" in session.lines
    assert sample.simulated == pytest.approx(2 * (trim_bench.OFFSET_SETTLE + trim_bench.OFFSET_WINDOW))


@pytest.mark.parametrize("fif", [trim_bench.FIF, trim_bench.RATIO_IF])
def test_conversion_gain_and_offset_from_the_fit(tmp_path, fif):
    # -30 dBm in, 9 dB of SSB gain on I and 8.5 dB on Q, into 100 ohm
    peaks = {channel: math.sqrt(2 * 100 * 1e-3 * 10 ** ((gain - 30) / 10)) for channel, gain in (("i", 9), ("q", 8.5))}

    def rf_on(time):
        leak = 2e-3 * np.cos(2 * np.pi * 240e9 * time) + 1e-3 * np.cos(2 * np.pi * (240e9 + fif) * time)
        return (5e-3 + peaks["i"] * np.cos(2 * np.pi * fif * time) + leak,
                -2e-3 + peaks["q"] * np.sin(2 * np.pi * fif * time) + leak)

    session = StandIn([draw(1.0, 1.0)], rf_on)
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    gains, offsets = sample.conversion({"i": 0, "q": 0}, CENTRE, 2.5, 27, fif=fif)
    assert f"alterparam frf = {240e9 + fif:g}" in session.lines
    assert gains["i"] == pytest.approx(9, abs=1e-3)
    assert gains["q"] == pytest.approx(8.5, abs=1e-3)
    assert offsets["i"] == pytest.approx(5e-3, abs=1e-6)
    assert offsets["q"] == pytest.approx(-2e-3, abs=1e-6)


def tone_pair(fif, gains_db, phase_deg=90.0, settle=0.0):
    """I and Q outputs for -30 dBm in, Q lagging I, with a gain step of 1 dB that ends at `settle`."""
    peaks = {channel: math.sqrt(2 * 100 * 1e-3 * 10 ** ((gain - 30) / 10)) for channel, gain in gains_db.items()}

    def waveform(time):
        early = np.where(time < settle, 10 ** (1 / 20), 1.0)
        return (early * peaks["i"] * np.cos(2 * np.pi * fif * time),
                early * peaks["q"] * np.cos(2 * np.pi * fif * time - np.radians(phase_deg)))
    return waveform


def test_repeated_rf_run_is_answered_from_the_first(tmp_path):
    session = StandIn([draw(1.0, 1.0)] * 3, tone_pair(trim_bench.RATIO_IF, {"i": 9.2, "q": 9.0}))
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    settings = dict(fif=trim_bench.RATIO_IF, settle=trim_bench.RATIO_SETTLE, window=trim_bench.RATIO_WINDOW)
    first, _ = sample.conversion({"i": -4, "q": 5}, CENTRE, 2.5, 27, **settings)
    sample.phase_deg = None
    again, _ = sample.conversion({"i": -4, "q": 5}, CENTRE, 2.5, 27, **settings)
    assert again == first and first["i"] - first["q"] == pytest.approx(0.2, abs=1e-3)
    assert sample.phase_deg == pytest.approx(90, abs=0.01)
    assert sum(line.startswith("tran") for line in session.lines) == 1
    sample.conversion({"i": -4, "q": 5}, {"i": 7, "q": 9}, 2.5, 27, **settings)
    sample.conversion({"i": -4, "q": 5}, CENTRE, 2.5, 27, fif=trim_bench.RATIO_IF, settle=trim_bench.AFTER_SETTLE,
                      window=trim_bench.RATIO_WINDOW)
    assert sum(line.startswith("tran") for line in session.lines) == 3
    assert sample.checks == 3


def test_run_after_trim_fits_only_after_its_settle(tmp_path):
    session = StandIn([draw(1.0, 1.0)], tone_pair(trim_bench.FIF, {"i": 7.3, "q": 7.2}, settle=trim_bench.AFTER_SETTLE))
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    gains, _ = sample.conversion({"i": 7, "q": 5}, {"i": 7, "q": 9}, 2.375, 85)
    stop = float(next(line for line in session.lines if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(trim_bench.AFTER_SETTLE + trim_bench.AFTER_WINDOW)
    assert gains["i"] == pytest.approx(7.3, abs=1e-3)
    assert gains["q"] == pytest.approx(7.2, abs=1e-3)


def test_rf_run_with_a_missing_channel_fails(tmp_path):
    session = StandIn([draw(1.0, 1.0)], lambda time: (np.cos(2 * np.pi * 1e9 * time), np.full(time.shape, np.nan)))
    sample = trim_bench.Sample(session, 7, tmp_path, trim_bench.MISMATCH_PROBES)
    with pytest.raises(MeasureError):
        sample.conversion({"i": 0, "q": 0}, CENTRE, 2.5, 27)


def test_coverage_sigma_and_smaller_reach_in_both_orders():
    from atavist.offset_coverage import coverage
    offsets = [3.0, -4.0, 5.0, -5.0, 0.0, 0.0]
    sigma, span = coverage(offsets, [(60.0, -48.0), (55.0, -58.0)])
    assert sigma == pytest.approx(math.sqrt(75 / 6))
    assert span == 48.0
    assert coverage(offsets, [(55.0, -58.0), (60.0, -48.0)])[1] == 48.0
    assert coverage(offsets, [(45.0, -58.0)])[1] == 45.0


def test_coverage_refuses_a_dac_that_moves_the_wrong_way():
    from atavist.offset_coverage import coverage
    with pytest.raises(MeasureError):
        coverage([3.0, -4.0], [(-50.0, 48.0)])
    with pytest.raises(MeasureError):
        coverage([3.0], [(50.0, -48.0)])
    with pytest.raises(MeasureError):
        coverage([3.0, -4.0], [])


def test_coverage_summary_reads_every_sample(tmp_path, capsys):
    from atavist import offset_coverage
    for seed, (i, q) in enumerate([(12.0, -3.0), (-6.0, 9.0), (0.5, -0.5)], 1):
        folder = tmp_path / f"typical_sample_{seed}"
        folder.mkdir()
        extra = "up_i_mv 50.0\ndown_i_mv -47.0\nup_q_mv 52.0\ndown_q_mv -49.5\n" if seed == 1 else ""
        (folder / "offset.txt").write_text(f"offset_i_mv {i}\noffset_q_mv {q}\n" + extra)
    offset_coverage.summary(tmp_path, "typical", 3)
    text = capsys.readouterr().out
    sigma = math.sqrt((144 + 9 + 36 + 81 + 0.25 + 0.25) / 6)
    assert f"sigma {sigma:.2f} mV" in text and "largest +12.00 mV" in text
    assert f"reach over sigma {47 / sigma:.2f}" in text
    with pytest.raises(MeasureError, match="missing"):
        offset_coverage.summary(tmp_path, "typical", 4)
    (tmp_path / "typical_sample_2" / "offset.txt").write_text("offset_i_mv minus-six\n")
    with pytest.raises(MeasureError):
        offset_coverage.summary(tmp_path, "typical", 3)


def test_mismatch_probes_follow_the_netlist():
    root = Path(__file__).resolve().parent.parent
    assert trim_bench.mismatch_probes(root / "circuits" / "aq_core.sp") == trim_bench.MISMATCH_PROBES
    extracted = trim_bench.mismatch_probes(Path(__file__).parent / "cases" / "core_devices" / "extracted.spice")
    assert extracted == ("@q.xdut.xcore.x28.qnpn13g2[area]", "@q.xdut.xcore.x3.qnpn13g2[area]")


# ------------------------------------------------------------------------------
# Trim shared between corners of one process
# ------------------------------------------------------------------------------

HEADER = """* slow_cold sample 2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs_mismatch
.option seed=2 method=gear reltol=1e-4 rshunt=1e12
.temp -20
.param vdd=2.375
"""


def stored_trim(**changes):
    result = {"corner": "slow_cold", "draw": [0.93, 1.04], "draw_checks": 7, "runs": 7, "simulated_ns": 1.075,
              "untrimmed_mv": {"i": 3.94, "q": -26.49}, "offset_codes": {"i": -1, "q": 7},
              "saturated": {"i": False, "q": False}, "ratio_db": -0.019, "checked_db": -0.019,
              "gain_codes": {"i": 8, "q": 8}}
    return {**result, **changes}


def test_key_ignores_temperature_supply_and_comments_only():
    from atavist.trim_shared import trim_key
    key = trim_key("netlist", HEADER, 2, "trim 3")
    hot = HEADER.replace("slow_cold", "slow_hot").replace("-20", "85").replace("2.375", "2.625")
    assert trim_key("netlist", hot + "* more words\n", 2, "trim 3") == key
    others = [trim_key("netlist", HEADER, 3, "trim 3"),
              trim_key("netlist", HEADER.replace("seed=2", "seed=3"), 2, "trim 3"),
              trim_key("netlist", HEADER.replace("hbt_wcs", "hbt_bcs"), 2, "trim 3"),
              trim_key("netlist", HEADER.replace("reltol=1e-4", "reltol=1e-3"), 2, "trim 3"),
              trim_key("netlist ", HEADER, 2, "trim 3"),
              trim_key("netlist", HEADER, 2, "trim 4")]
    assert len({key, *others}) == 7


def test_key_follows_the_text_of_included_files(tmp_path):
    from atavist.trim_shared import trim_key
    model = tmp_path / "inductor.lib"
    model.write_text(".model l1 l\n")
    header = HEADER + f'.include "{model}"\n'
    key = trim_key("netlist", header, 2, "trim 3")
    model.write_text(".model l1 l rs=1\n")
    assert trim_key("netlist", header, 2, "trim 3") != key


def test_stored_trim_round_trips(tmp_path):
    from atavist.trim_shared import TrimStore
    store = TrimStore(tmp_path / "shared")
    result, computed = store.fetch_or_compute("k1", stored_trim, trim_bench.check_trim)
    assert computed and result == stored_trim()
    again, computed = store.fetch_or_compute("k1", lambda: pytest.fail("computed twice"), trim_bench.check_trim)
    assert not computed and again == stored_trim()


@pytest.mark.parametrize("text", ['{"key": "k1", "result": {"corner": "slow_c', "\x00\x01",
                                  '{"key": "k2", "result": {}}', '[1, 2]'])
def test_garbled_stored_trim_fails(tmp_path, text):
    from atavist.trim_shared import StoreError, TrimStore
    store = TrimStore(tmp_path)
    store.path("k1").write_text(text)
    with pytest.raises(StoreError):
        store.fetch_or_compute("k1", lambda: pytest.fail("computed over a stored trim"), trim_bench.check_trim)


@pytest.mark.parametrize("changes", [{"gain_codes": {"i": 8}}, {"ratio_db": "low"}, {"draw": [0.93]},
                                     {"saturated": {"i": 0, "q": 0}}])
def test_stored_trim_with_a_bad_field_fails(tmp_path, changes):
    from atavist.trim_shared import StoreError, TrimStore
    store = TrimStore(tmp_path)
    store.write("k1", stored_trim(**changes))
    with pytest.raises(StoreError):
        store.fetch_or_compute("k1", stored_trim, trim_bench.check_trim)


def test_adopted_trim_checks_the_stored_draw(tmp_path):
    session = StandIn([draw(0.93, 1.04)] * 2)
    sample = trim_bench.Sample(session, 2, tmp_path, trim_bench.MISMATCH_PROBES)
    sample.adopt([0.93, 1.04], 7)
    sample.apply(2.375, -20)
    sample.apply(2.375, -20)
    assert sample.checks == 9

    other = trim_bench.Sample(StandIn([draw(0.93, 1.05)]), 2, tmp_path, trim_bench.MISMATCH_PROBES)
    other.adopt([0.93, 1.04], 7)
    with pytest.raises(MeasureError, match="shared trim"):
        other.apply(2.375, -20)


def test_two_users_of_one_key_compute_once(tmp_path):
    import threading
    import time
    from atavist.trim_shared import TrimStore
    calls, results = [], []

    def compute():
        calls.append(1)
        time.sleep(0.3)
        return stored_trim()

    def user():
        results.append(TrimStore(tmp_path).fetch_or_compute("k1", compute, trim_bench.check_trim))

    users = [threading.Thread(target=user) for _ in range(2)]
    for thread in users:
        thread.start()
    for thread in users:
        thread.join()
    assert len(calls) == 1
    assert sorted(computed for _, computed in results) == [False, True]
    assert all(result == stored_trim() for result, _ in results)
    assert not list(tmp_path.glob("*.partial"))
