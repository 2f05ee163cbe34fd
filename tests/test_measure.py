"""Measurement tests on signals with known answers."""

import numpy as np
import pytest

from naicap import measure
from naicap.measure import MeasureError


def square(time, amplitude, period=10e-6, offset=0.0):
    return offset + np.where((time % period) < period / 2, amplitude / 2, -amplitude / 2)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-3, 1001)
    assert measure.window_mean(time, 2 * time / 1e-3, 0.25e-3, 0.75e-3) == pytest.approx(1.0)


def test_window_mean_over_whole_periods_is_the_offset():
    time = np.linspace(0, 100e-6, 20001)
    value = 0.05 + 0.3 * np.sin(2 * np.pi * 1e5 * time)
    assert measure.window_mean(time, value, 50e-6, 90e-6) == pytest.approx(0.05, abs=1e-5)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.5e-3, 1.5e-3)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.5e-3, 0.5e-3)


@pytest.mark.parametrize("amplitude", [0.018, -0.018, 0.1])
def test_square_amplitude_keeps_size_and_sign(amplitude):
    time = np.linspace(0, 50e-6, 50001)
    value = square(time, amplitude, offset=0.75)
    found = measure.square_amplitude(time, value, 10e-6, (1e-6, 4.9e-6), (6e-6, 9.9e-6))
    assert found == pytest.approx(amplitude, rel=1e-3)


def test_settle_time_of_an_exponential():
    tau = 20e-6
    time = np.linspace(0, 400e-6, 40001)
    value = 0.1 * (1 - np.exp(-time / tau))
    expected = tau * np.log(0.1 / 1e-3)
    assert measure.settle_time(time, value, 0.1, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_that_never_settles_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 0.0, 1e-6)


def test_nonlinearity_of_a_known_bow():
    inputs = np.array([-50.0, -25.0, 0.0, 25.0, 50.0])
    outputs = 2e-3 * inputs + 1e-7 * inputs**2
    # residual of x^2 from its fit over these points is largest at 0: mean of x^2
    bow = 1e-7 * np.mean(inputs**2) / 2e-3
    assert measure.nonlinearity_pct(inputs, outputs, 50.0) == pytest.approx(bow / 50 * 100, rel=1e-6)


def test_nonlinearity_of_a_line_is_zero():
    inputs = np.array([-50.0, -25.0, 0.0, 25.0, 50.0])
    assert measure.nonlinearity_pct(inputs, -3e-3 * inputs + 0.2, 50.0) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_needs_points():
    with pytest.raises(MeasureError):
        measure.nonlinearity_pct([0, 1], [0, 1], 50)


@pytest.mark.parametrize("values", [[0.4, -1.7], [-1.7, 0.4]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == -1.7


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "a.txt", " time v(outp) v(outn)\n 0 0.1 0.2\n 1e-6 0.3 0.4\n")
    data = measure.read_wrdata(path, ["v(outp)", "v(outn)"])
    assert data["time"].tolist() == [0, 1e-6]
    assert data["v(outn)"].tolist() == [0.2, 0.4]


@pytest.mark.parametrize("text", [
    " time v(outp)\n 0 0.1\n",
    " time v(outn) v(outp)\n 0 0.1 0.2\n",
    " time v(outp) v(outn)\n",
    " time v(outp) v(outn)\n 0 0.1 nan\n",
    " time v(outp) v(outn)\n 0 0.1 x\n",
    " time v(outp) v(outn)\n 0 0.1 0.2\n 1 0.3\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "a.txt", text), ["v(outp)", "v(outn)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(outp)"])
