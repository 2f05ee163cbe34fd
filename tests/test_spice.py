"""Tests of the channel sessions' sensor, timing and state checks."""

import numpy as np
import pytest

from naicap import spice
from naicap.trim import Codes


def test_sensor_levels_keep_the_sum():
    sensor = spice.Sensor(10.0, [30.0, 10.0])
    assert sensor.signs(30.0) == (1, -1)
    assert sensor.signs(50.0) == (1, 1)
    assert sensor.signs(-30.0) == (-1, -1)
    assert sensor.signs(-10.0) == (-1, 1)
    assert sensor.switched_ff == 40.0


def test_sensor_refuses_a_level_it_cannot_reach():
    with pytest.raises(spice.SpiceError):
        spice.Sensor(10.0, [30.0, 10.0]).signs(20.0)


def test_sensor_elements_switch_one_capacitor_of_each_pair():
    lines = spice.Sensor(0.0, [25.0]).elements()
    assert "csp0 car ssp0 25f" in lines and "csn0 car ssn0 25f" in lines
    assert "sp0 ssp0 inp ctlp0 0 sensorswitch" in lines
    assert "sn0 ssn0 inn ctln0 0 sensorswitch" in lines
    assert "sp0s ssp0 car 0 ctlp0 sensorshort" in lines


def working(time, **levels):
    values = {"v(outp)": 0.45, "v(outn)": 0.40, "v(x1.xdut.cap)": 0.76,
              "v(x1.xdut.can)": 0.74, "v(inp)": 0.745, "v(inn)": 0.745,
              "v(x1.vcm)": 0.75, "v(vdd)": 1.2}
    values.update(levels)
    data = {"time": time}
    for name, value in values.items():
        data[name] = np.full_like(time, value)
    return data


def test_reading_is_the_window_mean_of_the_difference():
    time = np.linspace(0, 100e-6, 1001)
    data = working(time)
    data["v(outp)"] = 0.45 + np.where(time > 50e-6, 0.02, 0.0)
    reading = spice.read_state(data, 80e-6, 90e-6)
    assert reading.value == pytest.approx(0.07)
    assert reading.output_cm == pytest.approx(0.435)
    assert reading.problems == []
    early = spice.read_state(data, 30e-6, 40e-6)
    assert early.value == pytest.approx(0.05)


@pytest.mark.parametrize("levels,words", [
    ({"v(outp)": 1.19, "v(outn)": 1.19}, "output common mode"),
    ({"v(outp)": 0.35, "v(outn)": 0.35}, "output common mode"),
    ({"v(outp)": 0.49, "v(outn)": 0.49}, "output common mode"),
    ({"v(x1.xdut.cap)": 1.15}, "OTA outputs"),
    ({"v(x1.xdut.can)": 0.05}, "OTA outputs"),
    ({"v(x1.xdut.cap)": 0.88}, "OTA outputs"),
    ({"v(x1.xdut.can)": 0.62}, "OTA outputs"),
    ({"v(inp)": 0.49, "v(inn)": 0.49}, "summing nodes"),
])
def test_broken_states_are_named(levels, words):
    time = np.linspace(0, 100e-6, 101)
    reading = spice.read_state(working(time, **levels), 80e-6, 90e-6)
    assert any(words in problem for problem in reading.problems)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 50e-6, 51)
    with pytest.raises((spice.SpiceError, spice.measure.MeasureError)):
        spice.read_state(working(time), 80e-6, 90e-6)


class Recorder:
    """Stands in for a session: its output moves to 2 mV/fF of the level,
    approaching it by the factor lag each carrier period."""

    def __init__(self, lag=0.0):
        self.segments = []
        self.read = 0
        self.lag = lag
        self.name = "recorder"

    def hold(self, codes, level, duration):
        start = self.segments[-1].stop if self.segments else 0.0
        reset = bool(self.segments) and codes != self.segments[-1].codes
        self.segments.append(spice.Segment(codes, level, start, start + duration, reset))

    def extend(self, duration):
        self.segments[-1].stop += duration
        self.read = min(self.read, len(self.segments) - 1)

    def output(self, time):
        value = 0.0
        for segment in self.segments:
            if segment.start < time:
                periods = (time - segment.start) / spice.PERIOD
                value += (segment.level * 2e-3 - value) * (1 - self.lag ** periods)
        return value

    def period_mean(self, stop):
        return self.output(stop - spice.PERIOD / 2)

    def advance(self):
        fresh = self.segments[self.read:]
        self.read = len(self.segments)
        return [spice.Reading(self.period_mean(segment.stop), 0.4, 0.7, 0.8, 0.0, 1.2)
                for segment in fresh]


def test_channel_times_each_kind_of_change():
    recorder = Recorder()
    channel = spice.Channel(recorder, settle_first=100e-6, settle_step=50e-6, settle_reset=30e-6)
    mid, other = Codes(gain=15), Codes(gain=9, ofs=3)
    values = channel.measure([(mid, 30.0), (mid, -30.0), (other, 30.0), (other, 50.0)])
    assert values == pytest.approx([0.06, -0.06, 0.06, 0.1])
    durations = [segment.stop - segment.start for segment in recorder.segments]
    assert durations == pytest.approx([spice.RESET_START + 100e-6, 50e-6,
                                       spice.RESET_TIME + 30e-6, 50e-6])
    assert [segment.reset for segment in recorder.segments] == [False, False, True, False]


def test_reading_waits_until_the_output_settles():
    recorder = Recorder(lag=0.5)
    channel = spice.Channel(recorder, settle_first=50e-6, settle_step=50e-6, settle_reset=50e-6)
    (value,) = channel.measure([(Codes(), 30.0)])
    assert value == pytest.approx(0.06, rel=spice.SETTLED)
    assert recorder.segments[0].stop > spice.RESET_START + 50e-6


def test_output_that_never_settles_fails():
    recorder = Recorder(lag=0.99)
    channel = spice.Channel(recorder, settle_first=50e-6, settle_step=50e-6, settle_reset=50e-6)
    with pytest.raises(spice.SpiceError):
        channel.measure([(Codes(), 30.0)])


def test_steps_hold_until_the_edge():
    points = [(0.0, 0.0)]
    spice._step(points, 100e-6, 1.0)
    spice._step(points, 200e-6, 1.0)
    assert points == [(0.0, 0.0), (100e-6, 0.0), (100e-6 + spice.EDGE, 1.0)]


def test_spice_run_passes_stepping_warnings_and_fails_on_aborts(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stderr = ""

    def fake(text):
        def run(*args, **kwargs):
            result = Result()
            result.stdout = text
            return result
        return run

    deck = tmp_path / "ramp.sp"
    deck.write_text("* deck\n")
    monkeypatch.setattr(spice.subprocess, "run", fake(
        "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
        "Note: Transient op finished successfully\n"))
    assert "successfully" in spice.run_spice(deck, tmp_path)
    for text in ("doAnalyses: TRAN:  Timestep too small; time = 1e-05\n",
                 "tran simulation(s) aborted\n",
                 "x.vvp: Unable to open input file.\n",
                 "Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n"):
        monkeypatch.setattr(spice.subprocess, "run", fake(text))
        with pytest.raises(spice.SpiceError):
            spice.run_spice(deck, tmp_path)


def variant_point(tmp_path, monkeypatch, deck_text):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    deck = tmp_path / "cases.sp"
    deck.write_text(deck_text)
    return deck


def test_deck_variants_run_each_case_with_its_index(tmp_path, monkeypatch):
    from naicap import benches
    deck = variant_point(tmp_path, monkeypatch, "cases\n.param case=0\nr1 a 0 1k\n.end\n")
    seen = []

    def fake_run(path, folder):
        seen.append(path.read_text().count(".param case=1"))
        (folder / f"{path.stem}.txt").write_text("time v(a)\n0 0\n")
        return ""
    monkeypatch.setattr(spice, "run_spice", fake_run)
    benches.run_variants(str(deck), "case", ["first", "second"])
    assert seen == [0, 1]
    assert (tmp_path / "second.sp").read_text().count(".param case=1") == 1


@pytest.mark.parametrize("deck_text", ["cases\nr1 a 0 1k\n.end\n", "cases\n.param case=2\n.end\n"])
def test_deck_variants_without_their_parameter_fail(tmp_path, monkeypatch, deck_text):
    from naicap import benches
    deck = variant_point(tmp_path, monkeypatch, deck_text)
    monkeypatch.setattr(spice, "run_spice", lambda path, folder: "")
    with pytest.raises(spice.SpiceError):
        benches.run_variants(str(deck), "case", ["first"])


def test_deck_variant_that_writes_no_waveform_fails(tmp_path, monkeypatch):
    from naicap import benches
    deck = variant_point(tmp_path, monkeypatch, "cases\n.param case=0\n.end\n")
    monkeypatch.setattr(spice, "run_spice", lambda path, folder: "")
    with pytest.raises(spice.SpiceError):
        benches.run_variants(str(deck), "case", ["first"])
