"""Tests of the model's parameters, figures and Icarus runs."""

import math
import shutil

import numpy as np
import pytest

from naicap import model

FIGURES = {
    "cf_p_g0_ff": [115.0], "cf_n_g0_ff": [116.0], "cf_p_g15_ff": [150.0], "cf_n_g15_ff": [151.0],
    "step_mean_ff": [2.3, 2.4],
    "ofs_unit_p_ff": [2.2], "ofs_unit_n_ff": [2.4],
    "ca_gain_v": [0.0194], "ca_phase_deg": [-2.0], "hp_corner_hz": [2000.0], "ota_swing_v": [1.1],
    "ca_window_v": [0.049], "ca_offset_v": [0.00049], "ca_imbalance_ff": [25.0],
    "ca_window_g0_v": [0.049 * 64.5 / 49.5], "ca_window_g31_v": [0.049 * 64.5 / 80.5],
    "noise_af": [0.22], "out_noise_nv": [400.0],
    "chop_loss_pct": [0.2],
    "dc_gain": [0.98], "f0_khz": [10.0], "q": [0.7], "out_offset_mv": [0.5],
    "baseband_noise_nv": [300.0],
}


def test_figures_are_read_with_every_value():
    text = "Circuit: deck\ncf_min_ff = 115.2\nq = 0.708\ncf_min_ff = 115.4\nnote: done\n"
    assert model.parse_figures(text) == {"cf_min_ff": [115.2, 115.4], "q": [0.708]}


@pytest.mark.parametrize("text", ["q = 0.7x\n", "q = nan\n", "Error: measure f0 (WHEN) : out of interval\n",
                                  "doAnalyses: TRAN: Timestep too small\n"])
def test_garbled_or_failed_output_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_figures("f0_khz = 10\n" + text)


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.require({"q": [0.7]}, ["q", "f0_khz"], "lpf")


def test_window_factor_matches_a_simulated_square_wave():
    corner = 1900.0
    tau = 1 / (2 * math.pi * corner)
    step = 1e-9
    time = np.arange(0, 10e-6, step)
    carrier = np.where(time < 5e-6, 1.0, -1.0)

    # run a first-order high-pass into its steady state
    state = 0.0
    decay = math.exp(-step / tau)
    for _ in range(300):
        output = np.empty_like(time)
        for index, value in enumerate(carrier):
            state = value + (state - value) * decay
            output[index] = value - state
    window = (time >= 1e-6) & (time < 4.95e-6)
    simulated = output[window].mean()
    assert model.window_factor(corner) == pytest.approx(simulated, abs=2e-4)
    assert 0.99 < model.window_factor(corner) < 0.995


def test_parameters_give_known_values():
    values = model.parameters(FIGURES, 0.6)
    assert values["cf0_ff"] == pytest.approx(49.5 * 2.35)
    assert values["cf_step_ff"] == pytest.approx(2.35)
    assert values["ofs_unit_ff"] == pytest.approx(2.3)

    # 25 fF with a 0.3 V carrier over 64.5 steps of 2.35 fF, less the droop
    ideal = 25 * 0.3 / (64.5 * 2.35)
    assert values["ca_gain"] == pytest.approx(0.049 / ideal / model.window_factor(2000.0))
    assert values["ca_gain"] == pytest.approx(0.9972, abs=2e-3)

    # 2 deg of net lag with a 1.146 deg high-pass lead leaves 3.146 deg
    lag = math.atan(2000 / 100e3) + math.radians(2.0)
    assert values["cl_bandwidth_hz"] == pytest.approx(100e3 / math.tan(lag))
    assert 1.7e6 < values["cl_bandwidth_hz"] < 1.9e6

    assert values["ca_offset_ff"] == pytest.approx(0.25)
    assert values["chop_loss"] == pytest.approx(0.002)
    assert values["lpf_f0_hz"] == pytest.approx(10e3)
    assert values["lpf_offset_v"] == pytest.approx(0.5e-3)
    assert values["amp_noise_v"] == pytest.approx(400e-9 / math.cos(lag))
    assert values["lpf_noise_v"] == pytest.approx(300e-9 / 0.98)


def test_fixed_feedback_from_the_windows_at_three_codes():
    assert model.fixed_units(FIGURES) == pytest.approx(49.5)
    wider = dict(FIGURES, ca_window_g0_v=[0.049 * 67.5 / 52.5], ca_window_v=[0.049 * 67.5 / 67.5],
                 ca_window_g31_v=[0.049 * 67.5 / 83.5])
    assert model.fixed_units(wider) == pytest.approx(52.5)


@pytest.mark.parametrize("swap", [("ca_window_g0_v", "ca_window_g31_v"), ("ca_window_v", "ca_window_g0_v")])
def test_windows_that_do_not_fall_with_the_code_fail(swap):
    figures = dict(FIGURES)
    figures[swap[0]], figures[swap[1]] = FIGURES[swap[1]], FIGURES[swap[0]]
    with pytest.raises(model.ModelError):
        model.fixed_units(figures)


def test_model_segments_hold_rst_before_each_code():
    Segment = model.spice.Segment
    codes = [model.trim.Codes(gain=15), model.trim.Codes(gain=0)]
    segments = [Segment(codes[0], 25.0, 0.0, 150e-6, False),
                Segment(codes[0], -25.0, 150e-6, 280e-6, False),
                Segment(codes[1], -25.0, 280e-6, 450e-6, True)]
    stimulus = model.model_segments(segments)
    assert [item[2] for item in stimulus] == [1, 0, 0, 1, 0]
    assert [item[0] for item in stimulus] == pytest.approx([10.0, 140.0, 130.0, 40.0, 130.0])
    assert [item[3] for item in stimulus] == [(15, 0, 0)] * 3 + [(0, 0, 0)] * 2
    assert [item[1] for item in stimulus] == [25.0, 25.0, -25.0, -25.0, -25.0]


def test_a_phase_lead_beyond_the_high_pass_fails():
    figures = dict(FIGURES, ca_phase_deg=[5.0])
    with pytest.raises(model.ModelError):
        model.parameters(figures, 0.6)


@pytest.mark.parametrize("name", ["ca_window_v", "dc_gain", "hp_corner_hz", "noise_af"])
def test_missing_or_flagged_figures_fail(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(model.ModelError):
        model.parameters(figures, 0.6)
    flagged = dict(FIGURES, noise_af=[model.NOT_MEASURED_AF])
    with pytest.raises(model.ModelError):
        model.parameters(flagged, 0.6)


def test_sensitivity_error_has_its_sign_and_base():
    assert model.sensitivity_error_pct(1.9, 2.0) == pytest.approx(-5.0)
    assert model.sensitivity_error_pct(2.0, 1.9) == pytest.approx(5.2631579)
    assert model.sensitivity_error_pct(1.9, -1.9) == pytest.approx(-200.0)
    with pytest.raises(model.ModelError):
        model.sensitivity_error_pct(1.9, 0.0)


def test_segment_means_need_every_segment():
    text = "segment 0 mean_v 1.0e-03\nsegment 1 mean_v -2.5e-02\nsegments 2\n"
    assert model.segment_means(text, 2) == [1.0e-3, -2.5e-2]
    with pytest.raises(model.ModelError):
        model.segment_means(text, 3)
    with pytest.raises(model.ModelError):
        model.segment_means("segment 0 mean_v nan\n", 1)
    with pytest.raises(model.ModelError):
        model.segment_means(text + "FATAL: no parameter file\n", 2)
    with pytest.raises(model.ModelError):
        model.segment_means(text, 2, returncode=1)


def test_noise_density_of_white_noise():
    rng = np.random.default_rng(5)
    step = 1e-6
    density = 1e-6
    time = np.arange(200000) * step
    value = rng.normal(0, density / math.sqrt(2 * step), time.size)
    _, _, found = model.noise_density(time, value)
    assert found == pytest.approx(density, rel=0.05)
    _, _, doubled = model.noise_density(time, 2 * value)
    assert doubled == pytest.approx(2 * found)
    with pytest.raises(model.ModelError):
        model.noise_density(time[::-1], value)
    with pytest.raises(model.ModelError):
        model.noise_density(time[:100], value[:100])


def test_parameter_file_needs_every_name(tmp_path):
    values = model.parameters(FIGURES, 0.6)
    path = model.write_parameters(tmp_path / "p.params", values)
    assert len(path.read_text().splitlines()) == len(model.PARAMETER_NAMES)
    del values["lpf_q"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "q.params", values)


# Icarus runs of the model itself

KNOWN = {
    "cf0_ff": 115.0, "cf_step_ff": 2.0, "ofs_unit_ff": 2.5, "ca_offset_ff": 0.0, "vcar_v": 0.6, "ca_gain": 0.98,
    "hp_corner_hz": 2000.0, "cl_bandwidth_hz": 1.5e6, "ota_swing_v": 1.1, "chop_loss": 0.002,
    "lpf_gain": 0.98, "lpf_f0_hz": 10e3, "lpf_q": 0.707, "lpf_offset_v": 0.0,
    "amp_noise_v": 4e-7, "lpf_noise_v": 1e-6, "amp_seed": 3, "lpf_seed": 5,
}


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp("model")
    image = model.compile_model(folder)
    params = model.write_parameters(folder / "known.params", KNOWN)
    return folder, image, params


def expected_mv_per_ff(values, gain=15):
    cf = values["cf0_ff"] + values["cf_step_ff"] * gain
    return (values["ca_gain"] * values["vcar_v"] / 2 / cf * model.window_factor(values["hp_corner_hz"])
            * (1 - values["chop_loss"]) * values["lpf_gain"] * 1e3)


def test_model_sensitivity_has_the_known_value(icarus):
    folder, image, params = icarus
    sensitivity = model.model_sensitivity(image, params, folder)
    assert sensitivity == pytest.approx(expected_mv_per_ff(KNOWN), rel=3e-3)


def test_model_gain_code_and_offset_code(icarus):
    folder, image, params = icarus
    segments = [(20.0, 0.0, 1), (300.0, 10.0, 0)]

    # gain code 31 against 15
    low = model.run_model(image, params, segments, folder, "gain31", codes=(31, 0, 0))[1]
    mid = model.run_model(image, params, segments, folder, "gain15", codes=(15, 0, 0))[1]
    assert low / mid == pytest.approx(expected_mv_per_ff(KNOWN, 31) / expected_mv_per_ff(KNOWN),
                                      rel=3e-3)

    # four offset units, either sign, at zero imbalance
    zero = [(20.0, 0.0, 1), (300.0, 0.0, 0)]
    plus = model.run_model(image, params, zero, folder, "ofs_plus", codes=(15, 0, 4))[1]
    minus = model.run_model(image, params, zero, folder, "ofs_minus", codes=(15, 1, 4))[1]
    unit_v = 4 * KNOWN["ofs_unit_ff"] * expected_mv_per_ff(KNOWN) * 1e-3
    assert plus == pytest.approx(unit_v, rel=5e-3)
    assert minus == pytest.approx(-unit_v, rel=5e-3)


def test_reset_holds_the_output_at_zero(icarus):
    folder, image, params = icarus
    segments = [(100.0, 0.0, 0), (300.0, 40.0, 1)]
    free, held = model.run_model(image, params, segments, folder, "reset")
    assert abs(held) < 1e-6


def test_model_fails_loudly_without_parameters(icarus, tmp_path):
    folder, image, _ = icarus
    with pytest.raises(model.ModelError):
        model.run_model(image, tmp_path / "absent.params", [(20.0, 0.0, 1)], folder, "absent")
    garbled = tmp_path / "garbled.params"
    garbled.write_text("cf0_ff 115\ncf_step_ff two\n")
    with pytest.raises(model.ModelError):
        model.run_model(image, garbled, [(20.0, 0.0, 1)], folder, "garbled")


def test_low_pass_noise_reaches_the_output_at_its_density(icarus, tmp_path):
    folder, image, _ = icarus
    quiet = dict(KNOWN, amp_noise_v=0.0)
    params = model.write_parameters(tmp_path / "lpf_noise.params", quiet)
    record = tmp_path / "record.txt"
    model.run_model(image, params, [(20.0, 0.0, 1), (50000.0, 0.0, 0)], folder, "lpf_noise",
                    noise=True, record=record)
    time_s, value = model.read_record(record, 2e-3)
    _, _, density = model.noise_density(time_s, value)

    # half the power passes only while a switch is closed, 0.79 of the time
    closed = 2 * (model.WINDOW[1] - model.WINDOW[0]) / (2 * model.HALF_PERIOD)
    expected = KNOWN["lpf_noise_v"] * KNOWN["lpf_gain"] * math.sqrt((1 / closed + 1) / 2)
    assert density == pytest.approx(expected, rel=0.1)


def test_seed_spread_has_the_known_figures_in_either_order():
    for values in ([0.5, 0.6, 0.7], [0.7, 0.5, 0.6]):
        mean, least, greatest, spread = model.seed_spread(values)
        assert mean == pytest.approx(0.6)
        assert (least, greatest) == (0.5, 0.7)
        assert spread == pytest.approx(0.1 / 0.6 * 100)


@pytest.mark.parametrize("values", [[], [0.5, float("nan")]])
def test_seed_spread_of_missing_or_garbled_figures_fails(values):
    with pytest.raises(model.ModelError):
        model.seed_spread(values)


def test_noise_records_use_distinct_fixed_seeds():
    pairs = model.NOISE_SEEDS
    assert len(pairs) >= 3
    assert len({amp for amp, _ in pairs}) == len(pairs)
    assert len({lpf for _, lpf in pairs}) == len(pairs)


@pytest.mark.parametrize("order", [1, -1])
def test_code_sensitivities_take_each_code_with_its_own_levels(order):
    # 2.0, 2.5 and 1.6 mV/fF at codes 15, 0 and 31, offset 1 mV
    known = {model.MID_GAIN: 2.0e-3, 0: 2.5e-3, model.GAIN_MAX: 1.6e-3}
    readings = []
    for gain, levels in model.AGREEMENT_CODES:
        readings += [known[gain] * level * order + 1e-3 for level in levels]
    found = model.code_sensitivities(readings)
    for gain, value in known.items():
        assert found[gain] == pytest.approx(value * 1e3 * order)


def test_code_sensitivities_need_every_reading():
    with pytest.raises(model.ModelError):
        model.code_sensitivities([0.05, -0.05, 0.06])
