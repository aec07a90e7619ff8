# ------------------------------------------------------------------------------
# test_model_bench.py    the model bench's own readers and fits
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from atavist import core_devices, model, model_bench
from atavist.measure import MeasureError
from printed import figures

CASES = Path(__file__).parent / "cases" / "model_bench"
SWITCHES = Path(__file__).parent / "cases" / "core_devices"



# ------------------------------------------------------------------------------
# Transimpedance fit
# ------------------------------------------------------------------------------

def response(frequency, zt, zeros, poles):
    s = 1j * np.asarray(frequency)
    value = np.full(s.shape, complex(zt))
    for zero in zeros:
        value = value * (1 - s / zero)
    for pole in poles:
        value = value / (1 - s / pole)
    return value


FREQUENCY = np.geomspace(0.1e9, 100e9, 61)


def test_two_real_poles_are_recovered():
    data = response(FREQUENCY, 250.0, [], [-8e9, -30e9])
    zt, zeros, poles = model_bench.fit_rational(FREQUENCY, data, 0, 2)
    assert zt == pytest.approx(250.0, rel=1e-6)
    assert sorted(pole.real for pole in poles) == pytest.approx([-30e9, -8e9], rel=1e-6)
    assert zeros == []


def test_complex_pair_and_zero_are_recovered():
    pair = [complex(-14e9, 11e9), complex(-14e9, -11e9)]
    data = response(FREQUENCY, 223.0, [-250e9], pair)
    zt, zeros, poles = model_bench.fit_rational(FREQUENCY, data, 1, 2)
    assert zt == pytest.approx(223.0, rel=1e-6)
    assert zeros[0] == pytest.approx(-250e9, rel=1e-5)
    assert sorted(poles, key=lambda pole: pole.imag) == pytest.approx(sorted(pair, key=lambda pole: pole.imag), rel=1e-6)


def test_right_half_plane_zero_is_mirrored_and_keeps_the_magnitude():
    pair = [complex(-14e9, 11e9), complex(-14e9, -11e9)]
    data = response(FREQUENCY, 223.0, [250e9], pair)
    fit = model_bench.fit_transimpedance(FREQUENCY, data)
    assert fit.zeros_hz[0] == pytest.approx(-250e9, rel=1e-4)
    assert fit.zt_ohm == pytest.approx(223.0, rel=1e-6)
    assert fit.error_db < 1e-6
    assert all(root.real < 0 for root in fit.zeros_hz + fit.poles_hz)
    # mirrored roots give a valid parameter set
    assert fit.channel().transimpedance(0.0)[()] == pytest.approx(223.0)


def test_simplest_order_is_taken():
    data = response(FREQUENCY, 100.0, [], [-12e9])
    fit = model_bench.fit_transimpedance(FREQUENCY, data)
    assert len(fit.poles_hz) == 1 and not fit.zeros_hz
    assert fit.corner_hz == pytest.approx(12e9, rel=0.01)


def test_typical_ac_run_is_fitted_within_the_tolerance():
    data = np.loadtxt(CASES / "ac_typical_i.txt")
    fit = model_bench.fit_transimpedance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    assert fit.error_db <= model_bench.FIT_TOLERANCE
    assert fit.zt_ohm == pytest.approx(222.95, abs=0.2)
    assert fit.corner_hz == pytest.approx(16.18e9, rel=0.005)


def test_unfittable_response_fails():
    # a notch inside the band cannot be met by the orders tried
    data = response(FREQUENCY, 200.0, [complex(-0.2e9, 5e9), complex(-0.2e9, -5e9)], [-4e9, -4e9, -30e9])
    with pytest.raises(MeasureError, match="no fit"):
        model_bench.fit_transimpedance(FREQUENCY, data, orders=((0, 1), (0, 2)))


def test_response_without_a_corner_fails():
    data = response(FREQUENCY, 200.0, [], [-1e12])
    with pytest.raises(MeasureError, match="3 dB"):
        model_bench.fit_transimpedance(FREQUENCY, data)


def test_garbled_response_fails():
    data = response(FREQUENCY, 200.0, [], [-10e9])
    data[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        model_bench.fit_rational(FREQUENCY, data, 0, 1)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def test_compression_from_three_exact_points():
    drives = [model.drive(power) for power in (-30, -15, -9)]
    amplitudes = [1.3 * a * (1 - 0.9 * a ** 2) for a in drives]
    gain, k3 = model_bench.compression_fit(drives, amplitudes)
    assert gain == pytest.approx(1.3, rel=1e-9)
    assert k3 == pytest.approx(0.9, rel=1e-9)
    # expansion keeps its sign
    amplitudes = [1.3 * a * (1 + 0.2 * a ** 2) for a in drives]
    assert model_bench.compression_fit(drives, amplitudes)[1] == pytest.approx(-0.2, rel=1e-9)


def test_drive_is_the_open_circuit_differential_peak():
    # 0 dBm available from 100 ohm: 1 mW = a^2 / (8 * 100)
    assert model.drive(0.0) == pytest.approx(math.sqrt(0.8))


@pytest.mark.parametrize("drives, amplitudes", [([0.1, 0.1, 0.1], [0.1, 0.1, 0.1]), ([0.1, 0.2], [0.1]),
                                                ([0.1, 0.2, 0.3], [0.1, -0.2, 0.3]), ([0.1, 0.2], [0.1, math.nan])])
def test_bad_compression_input_fails(drives, amplitudes):
    with pytest.raises(MeasureError):
        model_bench.compression_fit(drives, amplitudes)


# ------------------------------------------------------------------------------
# Quad currents
# ------------------------------------------------------------------------------

def test_differential_current_sums_c_p_less_c_n():
    table = core_devices.switches(SWITCHES / "extracted.spice")
    saves, lets = model_bench.current_lines(table, "xdut.xcore")
    assert saves.count("[ic]") == 32
    for channel, line in zip(("i", "q"), lets):
        plus, minus = line.split(f"let id_{channel} = ", 1)[1].split(" - ")
        expected_plus = {core_devices.probe("xdut.xcore", name, "ic")
                         for role in ("pp", "np") for name in table[(channel, role)]}
        expected_minus = {core_devices.probe("xdut.xcore", name, "ic")
                          for role in ("pn", "nn") for name in table[(channel, role)]}
        assert set(plus.strip("()").split(" + ")) == expected_plus
        assert set(minus.strip("()").split(" + ")) == expected_minus


def test_differential_current_needs_every_switch():
    with pytest.raises(MeasureError, match="3 switches"):
        model_bench.current_lines(core_devices.switches(SWITCHES / "one_missing.spice"), "xdut.xcore")


def test_collector_tones_hold_the_if_and_its_lo_sidebands():
    tones = model_bench.collector_tones(1e9, 240e9, harmonics=2)
    assert tones == (1e9, 239e9, 240e9, 241e9, 479e9, 480e9, 481e9)


def test_steps_give_known_tones_and_short_data_fails():
    time = np.arange(0, 0.65e-9 + 0.05e-12, 0.1e-12)
    lo = 240e9
    vi = 0.004 + 0.0364 * np.cos(2 * np.pi * 1e9 * time + 2.0) + 0.002 * np.cos(2 * np.pi * 2 * lo * time)
    vq = 0.0350 * np.cos(2 * np.pi * 1e9 * time + 2.0 + math.pi / 2)
    current_i = 1.6e-4 * np.cos(2 * np.pi * 1e9 * time + 2.1) + 1e-3 * np.cos(2 * np.pi * 3 * lo * time)
    current_q = 1.5e-4 * np.cos(2 * np.pi * 1e9 * time - 1.0)
    stops = [(-30.0, 0.65e-9, 0.25e-9)]
    step, = model_bench.fit_outputs(np.column_stack((time, vi, vq)), stops)
    assert abs(step.outputs["i"]) == pytest.approx(0.0364, rel=1e-4)
    assert np.angle(step.outputs["i"]) == pytest.approx(2.0, abs=1e-3)
    assert abs(step.outputs["q"]) == pytest.approx(0.0350, rel=1e-4)
    assert step.levels["i"] == pytest.approx(0.004, rel=1e-3)
    step, = model_bench.fit_currents(np.column_stack((time, current_i, current_q)), stops)
    assert abs(step.currents["i"]) == pytest.approx(1.6e-4, rel=1e-4)
    assert np.angle(step.currents["q"]) == pytest.approx(-1.0, abs=1e-3)
    longer = stops + [(-15.0, 1.05e-9, 0.4e-9)]
    with pytest.raises(MeasureError, match="before its last step"):
        model_bench.fit_outputs(np.column_stack((time, vi, vq)), longer)
    with pytest.raises(MeasureError, match="before its last step"):
        model_bench.fit_currents(np.column_stack((time, current_i, current_q)), longer)


def test_schedule_settles_the_first_step_longer():
    stops = model_bench.schedule((-30.0, -15.0, -9.0))
    assert [power for power, _, _ in stops] == [-30.0, -15.0, -9.0]
    assert stops[0][1] == pytest.approx(0.55e-9)
    assert stops[1][1] == pytest.approx(1.05e-9)
    assert stops[2][1] == pytest.approx(1.55e-9)
    assert stops[0][2] == pytest.approx(0.25e-9) and stops[2][2] == pytest.approx(0.4e-9)


class Recorder:
    def __init__(self):
        self.lines = []

    def command(self, line):
        self.lines.append(line)
        return []


def test_stepped_transient_alters_each_source_with_its_phase():
    session = Recorder()
    stops = [(1e-4, 1e-9, 0.5e-9), (4e-4, 2e-9, 0.5e-9)]
    model_bench.stepped_transient(session, stops, {"itip": (1e9, 0), "itin": (1e9, 180)}, lambda peak: peak / 2,
                                  step=2e-12)
    assert session.lines[:2] == ["stop when time > 1e-09", "tran 2e-12 10n 0 2e-12"]
    assert session.lines[2] == "alter @itip[sin] = [ 0 0.0002 1e+09 0 0 0 ]"
    assert session.lines[3] == "alter @itin[sin] = [ 0 0.0002 1e+09 0 0 180 ]"
    assert session.lines[4:] == ["delete all", "stop when time > 2e-09", "resume"]


def test_stepped_transient_adds_each_step_shift_to_the_phase():
    session = Recorder()
    stops = [(-30.0, 0.55e-9, 0.25e-9), (-9.0, 1.05e-9, 0.4e-9)]
    model_bench.stepped_transient(session, stops, {"vrfp": (241e9, 0), "vrfn": (241e9, 180)}, lambda power: 0.1,
                                  shifts=[0.0, 216.0])
    assert session.lines[2] == "alter @vrfp[sin] = [ 0 0.1 2.41e+11 0 0 216 ]"
    assert session.lines[3] == "alter @vrfn[sin] = [ 0 0.1 2.41e+11 0 0 36 ]"
    with pytest.raises(MeasureError, match="2 phase shifts for 3 steps"):
        model_bench.stepped_transient(Recorder(), stops + [(-5.0, 2e-9, 0.4e-9)], {}, None, shifts=[0.0, 1.0])


def test_opening_shift_moves_the_window_to_the_reference_phase():
    # a window opening 0.4 ns before the reference point needs the IF 144 degrees ahead
    assert model_bench.opening_shift(1.05e-9, 0.4e-9) == pytest.approx(216.0)
    assert model_bench.opening_shift(1.65e-9, 0.4e-9) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.opening_shift(0.75e-9, 0.4e-9) == pytest.approx(324.0)
    # the shifted IF at the window's opening has the phase that it has at 0.25 ns unshifted
    shift = math.radians(model_bench.opening_shift(1.05e-9, 0.4e-9))
    assert math.cos(2 * math.pi * 1e9 * 0.65e-9 + shift) == pytest.approx(math.cos(2 * math.pi * 1e9 * 0.25e-9))
    assert math.sin(2 * math.pi * 1e9 * 0.65e-9 + shift) == pytest.approx(math.sin(2 * math.pi * 1e9 * 0.25e-9))
    with pytest.raises(MeasureError, match="does not fit"):
        model_bench.opening_shift(0.3e-9, 0.4e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        model_bench.opening_shift(1e-9, 0.0)


# ------------------------------------------------------------------------------
# Noise and offsets
# ------------------------------------------------------------------------------

RF_NOISE = model_bench.RF_NOISE.format(device="xrfp")
NOISE_NAMES = ("onoise_spectrum", *model_bench.SOURCE_NOISE, RF_NOISE)


def test_noise_densities_and_source_removal():
    found = model_bench.read_noise(CASES / "noise_i.txt", NOISE_NAMES)
    assert found["onoise_spectrum"] == pytest.approx(8.6644827443e-09)
    own = model_bench.circuit_noise(found)
    assert own == pytest.approx(8.6644827443e-09 ** 2 - 6.2753465027e-13 ** 2 - 6.4518542489e-13 ** 2, rel=1e-12)
    assert found[RF_NOISE] ** 2 / found["onoise_spectrum"] ** 2 == pytest.approx(0.03487, abs=1e-5)


def test_source_noise_above_the_total_fails():
    found = {"onoise_spectrum": 1e-9, "onoise_rrfp": 0.8e-9, "onoise_rrfn": 0.8e-9}
    with pytest.raises(MeasureError, match="not positive"):
        model_bench.circuit_noise(found)


@pytest.mark.parametrize("name, message", [("noise_garbled.txt", "finite"), ("noise_no_rf.txt", "lacks"),
                                           ("absent.txt", "missing")])
def test_bad_noise_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.read_noise(CASES / name, NOISE_NAMES)


def test_noise_printed_twice_fails(tmp_path):
    text = (CASES / "noise_i.txt").read_text()
    (tmp_path / "twice.txt").write_text(text + "onoise_rrfp = 1e-12\n")
    with pytest.raises(MeasureError, match="twice"):
        model_bench.read_noise(tmp_path / "twice.txt", NOISE_NAMES)


def offset_sweeps(step):
    rising = np.column_stack((np.arange(0, 16), step * np.arange(0, 16) + 1e-3))
    falling = np.column_stack((np.arange(0, -17, -1), step * np.arange(0, -17, -1) + 1e-3))
    return rising, falling


def test_offsets_in_code_order():
    values = model_bench.merge_offsets(*offset_sweeps(3.2e-3))
    assert len(values) == 32
    assert values[0] == pytest.approx(-16 * 3.2e-3 + 1e-3)
    assert values[16] == pytest.approx(1e-3)
    assert values[-1] == pytest.approx(15 * 3.2e-3 + 1e-3)
    assert np.all(np.diff(values) > 0)


def test_offset_sweep_with_a_missing_code_fails():
    rising, falling = offset_sweeps(3.2e-3)
    with pytest.raises(MeasureError, match="falling"):
        model_bench.merge_offsets(rising, falling[:-1])
    rising[4, 0] = 5
    with pytest.raises(MeasureError, match="rising"):
        model_bench.merge_offsets(rising, falling)


# ------------------------------------------------------------------------------
# Block runs on a stand-in session
# ------------------------------------------------------------------------------

class StandIn:
    """Answers the block runs: a one-pole Z on the driven channel, a DAC line, and |Z| by gain code."""

    def __init__(self, folder, zt=220.0, garble=False, silent=False):
        self.folder, self.zt, self.garble, self.silent = Path(folder), zt, garble, silent
        self.lines, self.drive, self.code, self.sweep = [], {}, 0, None

    def command(self, line):
        self.lines.append(line)
        words = line.split()
        if words[0] == "alter" and words[1].startswith("@it"):
            self.drive[words[1][1:5]] = float(words[-1])
        elif words[0] == "alter" and words[1] == "vgi3":
            self.code = 8 if float(words[-1]) > 0 else 0
        elif words[0] == "dc":
            self.sweep = [float(word) for word in words[2:]]
        elif words[0] == "wrdata" and not self.silent:
            self.write(Path(words[1]), words[2:])
        return []

    def values(self, line):
        self.lines.append(line)
        pairs = (("itip", "itin", "itqp", "itqn"), ("itqp", "itqn", "itip", "itin"))
        if not any([self.drive.get(name) for name in pair] == [1, -1, 0, 0] for pair in pairs):
            return {}
        return {"zmag": self.zt * (1 + 0.01 * self.code)}

    def write(self, path, vectors):
        if vectors == ["zt_re", "zt_im"]:
            frequency = np.geomspace(0.1e9, 100e9, 61)
            value = self.zt / (1 + 1j * frequency / 15e9)
            rows = np.column_stack((frequency, value.real, value.imag))
        else:
            start, stop, step = self.sweep
            codes = np.arange(start, stop + step / 2, step)
            rows = np.column_stack((codes, 3.3e-3 * codes))
        lines = [" ".join(f"{value:.10e}" for value in row) for row in rows]
        if self.garble:
            lines[3] = lines[3].replace("e+", "e?", 1)
        path.write_text("\n".join(lines) + "\n")


class Runs(model_bench.Runs):
    def __init__(self, folder, session):
        self.folder, self.name, self.session, self.seconds, self.mark = Path(folder), "standin", session, {}, 0.0

    def part(self, label):
        self.seconds[label] = 0.0


def test_transimpedance_runs_drive_one_channel_at_a_time(tmp_path):
    session = StandIn(tmp_path)
    sweeps, codes = model_bench.transimpedance_runs(Runs(tmp_path, session), 2.5)
    frequency, values = sweeps["i"]
    assert abs(values[0]) == pytest.approx(220.0, rel=1e-3)
    assert len(codes["i"]) == len(codes["q"]) == 16
    # one pair on at a time, +1 drawn from c_p and -1 from c_n
    assert all(value == 220.0 * (1 + 0.01 * (8 if code >= 8 else 0)) for code, value in enumerate(codes["i"]))
    assert "let zt = (v(if_qp) - v(if_qn)) / 2" in session.lines
    assert session.drive == {"itip": 0, "itin": 0, "itqp": 0, "itqn": 0}
    index = session.lines.index("alter @itip[acmag] = 1")
    assert session.lines[index + 1] == "alter @itin[acmag] = -1"


def test_offset_runs_read_both_sweeps(tmp_path):
    offsets = model_bench.offset_runs(Runs(tmp_path, StandIn(tmp_path)))
    assert offsets["q"][0] == pytest.approx(-16 * 3.3e-3)
    assert offsets["i"][-1] == pytest.approx(15 * 3.3e-3)


def test_garbled_run_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.transimpedance_runs(Runs(tmp_path, StandIn(tmp_path, garble=True)), 2.5)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model_bench.offset_runs(Runs(tmp_path, StandIn(tmp_path, silent=True)))


# ------------------------------------------------------------------------------
# Model and figures
# ------------------------------------------------------------------------------

def parts(worse, quad_k3=0.05, baseband_k3=200.0):
    """Block results and runs in which channel `worse` has the lower gain, more noise and the larger LSB.

    The quads compress by quad_k3 on the drive and the baseband by
    baseband_k3 on the differential IF current, to third order.
    """
    fits, codes, offsets, noise = {}, {}, {}, {}
    for channel in model.CHANNELS:
        low = channel == worse
        fits[channel] = model_bench.RationalFit(220.0, [], [complex(-15e9, 0)], 0.02 if low else 0.01, 15e9)
        codes[channel] = [40 + 0.1 * code for code in range(16)]
        lsb = 3.6e-3 if low else 3.2e-3
        offsets[channel] = [lsb * code for code in model.OFFSET_CODES]
        noise[channel] = {"onoise_spectrum": 9e-9 if low else 8e-9, "onoise_rrfp": 1e-12, "onoise_rrfn": 1e-12,
                          RF_NOISE: 1.6e-9}
    phases = {"i": 0.3, "q": 0.3 + math.pi / 2}
    quads, baseband = [], []
    for power in (-30.0, -15.0, -9.0):
        a = model.drive(power)
        currents = {channel: 5.8e-3 * a * (1 - quad_k3 * a ** 2) * np.exp(1j * phase) for channel, phase in phases.items()}
        quads.append(model_bench.Step(power, 0.0, {}, currents, {}))
    for peak in (1e-4, 1e-3, 2e-3):
        outputs = {channel: 220.0 * peak * (1 - baseband_k3 * peak ** 2) * np.exp(1j * phase)
                   for channel, phase in phases.items()}
        baseband.append(model_bench.Step(peak, 0.0, outputs, {}, {}))
    a = model.drive(-30.0)
    outputs = {}
    for channel, phase in phases.items():
        scale = 0.95 if channel == worse else 1.0
        current = 5.8e-3 * a * (1 - (quad_k3 + baseband_k3 * 5.8e-3 ** 2) * a ** 2) * np.exp(1j * phase)
        outputs[channel] = scale * 220.0 * current / (1 + 1j * 1e9 / 15e9)
    macro_step = model_bench.Step(-30.0, 0.0, outputs, {}, {"i": 1e-3, "q": -2e-3})
    return fits, codes, offsets, noise, quads, baseband, macro_step


@pytest.mark.parametrize("worse", ["i", "q"])
def test_figures_take_the_worse_channel(capsys, worse):
    fits, codes, offsets, noise, quads, baseband, macro_step = parts(worse)
    macro, split = model_bench.build_model("typical", fits, codes, offsets, noise, quads, baseband)
    assert macro.channels["i"].zt_ohm == 220.0
    model_bench.report(macro, fits, quads, baseband, macro_step, noise, split)
    found = figures(capsys.readouterr().out)
    other = "q" if worse == "i" else "i"
    # the model ignores the 5 % output loss of the worse channel, so its error is 0.45 dB
    assert found["gain_error_db"] == pytest.approx(-20 * math.log10(0.95), abs=0.01)
    assert found[f"transistor_gain_{worse}_db"] < found[f"transistor_gain_{other}_db"]
    assert found["dac_lsb_mv"] == pytest.approx(3.6, rel=1e-6)
    assert found["nf_ssb_db"] == pytest.approx(macro.noise_figure_db(worse), abs=1e-3)
    assert macro.noise_figure_db(worse) > macro.noise_figure_db(other)
    assert found["zt_fit_error_db"] == pytest.approx(0.02)
    assert found["model_iq_phase_deg"] == pytest.approx(-90, abs=1e-6)
    assert found["rf_noise_share"] > 0


@pytest.mark.parametrize("quad_k3, baseband_k3", [(0.05, 200.0), (0.2, 20.0)])
def test_compression_adds_the_quads_and_the_baseband(quad_k3, baseband_k3):
    *blocks, _ = parts("q", quad_k3, baseband_k3)
    macro, split = model_bench.build_model("typical", *blocks)
    assert split["quads"] == pytest.approx(quad_k3, rel=1e-6)
    assert split["baseband"] == pytest.approx(baseband_k3 * 5.8e-3 ** 2, rel=1e-6)
    assert macro.compression_v2 == pytest.approx(quad_k3 + baseband_k3 * 5.8e-3 ** 2, rel=1e-6)
    assert macro.channels["i"].conversion_s == pytest.approx(5.8e-3, rel=1e-9)


def test_silent_rf_resistor_fails():
    fits, codes, offsets, noise, quads, baseband, macro_step = parts("i")
    for channel in model.CHANNELS:
        noise[channel][RF_NOISE] = 0.0
    macro, split = model_bench.build_model("typical", fits, codes, offsets, noise, quads, baseband)
    with pytest.raises(MeasureError, match="no noise"):
        model_bench.report(macro, fits, quads, baseband, macro_step, noise, split)


def test_model_file_reads_back(tmp_path):
    *blocks, _ = parts("q")
    macro, _ = model_bench.build_model("typical", *blocks)
    model.save(macro, tmp_path / "model.json")
    again = model.load(tmp_path / "model.json")
    assert again.gain_db("q") == pytest.approx(macro.gain_db("q"))
    assert again.channels["i"].offset(15) == pytest.approx(15 * 3.2e-3)


def test_incomplete_environment_exits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.environment()
    assert "incomplete" in str(stop.value)


def test_power_steps_fit_the_odd_if_harmonics():
    # a 4 % third harmonic over a 0.4 ns window, which the small-signal tone set misreads
    time = np.arange(0, 1.05e-9 + 0.05e-12, 0.1e-12)
    wave = 0.2 * np.cos(2 * np.pi * 1e9 * time + 0.7) + 0.008 * np.cos(2 * np.pi * 3e9 * time + 0.2)
    current = 1e-3 * np.cos(2 * np.pi * 1e9 * time)
    data = np.column_stack((time, wave, wave))
    first, second = model_bench.fit_outputs(data, [(-30.0, 0.65e-9, 0.25e-9), (-15.0, 1.05e-9, 0.4e-9)])
    assert abs(second.outputs["i"]) == pytest.approx(0.2, rel=1e-6)
    assert abs(abs(first.outputs["i"]) / 0.2 - 1) > 1e-3


def test_idle_lo_fit_reads_a_coarse_grid():
    # the baseband run's 10 ps grid
    time = np.arange(0, 1.3e-9 + 5e-12, 10e-12)
    wave = 1.5e-3 + 0.2 * np.cos(2 * np.pi * 1e9 * time + 0.7) + 0.008 * np.cos(2 * np.pi * 3e9 * time + 0.2)
    data = np.column_stack((time, wave, -wave))
    step, = model_bench.fit_outputs(data, [(1e-3, 1.3e-9, 1e-9)], lo_idle=True)
    assert abs(step.outputs["i"]) == pytest.approx(0.2, rel=1e-9)
    assert np.angle(step.outputs["i"]) == pytest.approx(0.7, abs=1e-9)
    assert np.angle(step.outputs["q"]) == pytest.approx(0.7 - math.pi, abs=1e-9)
    assert step.levels["i"] == pytest.approx(1.5e-3, rel=1e-9) and step.levels["q"] == pytest.approx(-1.5e-3, rel=1e-9)
    with pytest.raises(MeasureError, match="before its last step"):
        model_bench.fit_outputs(data[:-20], [(1e-3, 1.3e-9, 1e-9)], lo_idle=True)


def quad_steps(powers, gain=5.5e-3, k3=0.14):
    steps = []
    for power in powers:
        a = model.drive(power)
        current = gain * a * (1 - k3 * a ** 2)
        steps.append(model_bench.Step(power, 0.0, {}, {"i": current * 1.01 * 1j, "q": -current * 0.99}, {}))
    return steps


def test_baseband_peaks_follow_the_quads_cubic():
    peaks = model_bench.baseband_peaks(quad_steps((-30.0, -9.0)))
    expected = [5.5e-3 * model.drive(power) * (1 - 0.14 * model.drive(power) ** 2) for power in (-30.0, -15.0, -9.0)]
    assert peaks == pytest.approx(expected, rel=1e-9)
    # the two measured steps come back exactly, the middle one lies on the cubic
    assert peaks[0] == pytest.approx(abs(np.mean([1.01, 0.99])) * expected[0], rel=1e-12)
    with pytest.raises(MeasureError, match="two or more distinct drives"):
        model_bench.baseband_peaks(quad_steps((-30.0,)))
    with pytest.raises(MeasureError, match="no current"):
        model_bench.baseband_peaks(quad_steps((-30.0, -9.0), k3=5.0), powers=(-30.0, 0.0))


# ------------------------------------------------------------------------------
# Operating-point hints
# ------------------------------------------------------------------------------

OPERATING_POINT = """b_ip = 1.6110231971e+00
c_ip = 1.9500000000e+00
c_qp = 1.9400000000e+00
if_ip = 9.7000000000e-01
if_qp = -9.6000000000e-01
vsup#branch = -2.3000000000e-02
xcore.x76.t = 3.2000000000e+00
"""


def test_operating_levels_keep_nodes_and_drop_branches(tmp_path):
    (tmp_path / "op.txt").write_text(OPERATING_POINT)
    levels = model_bench.operating_levels(tmp_path / "op.txt")
    assert levels == {"b_ip": 1.6110231971, "c_ip": 1.95, "c_qp": 1.94, "if_ip": 0.97, "if_qp": -0.96,
                      "xcore.x76.t": 3.2}
    lines = model_bench.hint_lines(levels).splitlines()
    assert lines[1] == ".nodeset v(c_ip)=1.95" and lines[4] == ".nodeset v(if_qp)=-0.96"
    assert len(lines) == 6


@pytest.mark.parametrize("text, message", [
    (OPERATING_POINT.replace("if_qp", "if_xx"), "lacks the levels of if_qp"),
    (OPERATING_POINT.replace("9.7000000000e-01", "9.7?0e-01"), "not a number"),
    (OPERATING_POINT.replace("9.7000000000e-01", "nan"), "not finite"),
    (OPERATING_POINT + "c_ip = 1.9\n", "twice"),
    ("", "lacks"),
])
def test_bad_operating_points_fail(tmp_path, text, message):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        model_bench.operating_levels(tmp_path / "op.txt")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model_bench.operating_levels(tmp_path / "absent.txt")


class Printer:
    """Answers op and print with a fixed operating point."""

    def __init__(self, text):
        self.text, self.lines = text, []

    def command(self, line):
        self.lines.append(line)
        if line.startswith("print all > "):
            Path(line.split("> ", 1)[1]).write_text(self.text)
        return []


def test_operating_hints_come_from_the_sessions_own_point(tmp_path):
    runs = Runs(tmp_path, Printer(OPERATING_POINT))
    hints = model_bench.operating_hints(runs)
    assert runs.session.lines == [f"print all > {tmp_path / 'standin_op.txt'}"]
    assert ".nodeset v(if_ip)=0.97" in hints.splitlines()
    with pytest.raises(MeasureError, match="lacks"):
        model_bench.operating_hints(Runs(tmp_path, Printer("")))


def test_stepping_is_read_from_the_analysis_output():
    assert model_bench.stepped(["Using SPARSE 1.3 as Direct Linear Solver\n", "Note: Starting dynamic gmin stepping\n"])
    assert model_bench.stepped(["Note: Starting source stepping\n"])
    assert not model_bench.stepped(["Using SPARSE 1.3 as Direct Linear Solver\n", "No. of Data Rows : 1\n"])
    assert not model_bench.stepped([])


def test_nodesets_name_every_drawn_npn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((SWITCHES / "extracted.spice").read_text()
                       + ".subckt aq_tia a b c\nX4 c b a vss npn13g2 nx=4\n.ends aq_tia\n"
                       + ".subckt aq_buffer a b c\nX0 c a b vss npn13g2 nx=4\nX1 c a b vss npn13g2 nx=4\n.ends aq_buffer\n")
    text = model_bench.core_nodesets(netlist)
    devices = core_devices.npn_devices(SWITCHES / "extracted.spice")
    assert text.count("=5") == len(devices) + 2 + 4 and len(devices) >= 32
    assert all(line.startswith(".nodeset v(x") for line in text.splitlines())
    assert f"v(xcore.{devices[0][0]}.t)=5" in text
    assert "v(xtia_q.x4.t)=5" in text and "v(xbuf_q.x1.t)=5" in text
    with pytest.raises(MeasureError, match="no subcircuit aq_tia"):
        model_bench.core_nodesets(SWITCHES / "extracted.spice")


def test_rf_noise_names_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt aq_tia in_p in_n out_p out_n tail fb_p fb_n vb_tail vdd vss\n"
                       "X1 out_n fb_n vss rppd l=3.73u w=1u\nX4 out_p fb_p vss rppd l=3.73u w=1u\n"
                       "X7 vdd out_p vss rppd l=4.01u w=2u\nX16 fb_p out_p vss rppd l=3.73u w=1u\n.ends aq_tia\n")
    assert model_bench.rf_noise_names(netlist) == ("onoise_n.xtia_i.x4.nr1", "onoise_n.xtia_i.x16.nr1")
    netlist.write_text(".subckt aq_tia a b\nX7 vdd out_p vss rppd l=4.01u w=2u\n.ends aq_tia\n")
    with pytest.raises(MeasureError, match="no rppd from out_p to fb_p"):
        model_bench.rf_noise_names(netlist)
    with pytest.raises(MeasureError, match="missing"):
        model_bench.rf_noise_names(tmp_path / "none.spice")


@pytest.mark.parametrize("larger", ["i", "q"])
def test_dac_step_takes_the_larger_channel(larger):
    steps = {"i": 3.2e-3, "q": 3.2e-3}
    steps[larger] = 3.9e-3
    offsets = {channel: [step * code for code in model.OFFSET_CODES] for channel, step in steps.items()}
    worst, step = model_bench.dac_step(offsets)
    assert worst == larger and step == pytest.approx(3.9, rel=1e-9)


def test_dac_only_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="incomplete"):
        model_bench.dac_only()
