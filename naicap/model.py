"""Real-number model of the channel: parameters from block runs, Icarus runs."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from naicap import measure, spice, trim

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/naicap_model.sv", ROOT / "model/naicap_model_tb.sv"]
TIMEOUT = 1800

# block decks and the figures taken from each
DECKS = {
    "cfarray": ("benches/cfarray.sp", ["step_mean_ff"]),
    "inject": ("benches/inject.sp", ["ofs_unit_p_ff", "ofs_unit_n_ff"]),
    "model_ca": ("benches/model_ca.sp", ["ca_gain_v", "ca_phase_deg", "hp_corner_hz",
                                         "ota_swing_v"]),
    "model_ca_tran": ("benches/model_ca_tran.sp", ["ca_window_v", "ca_offset_v",
                                                   "ca_window_g0_v", "ca_window_g31_v",
                                                   "ca_imbalance_ff"]),
    "amp_noise": ("benches/amp_noise.sp", ["noise_af", "out_noise_nv"]),
    "demod": ("benches/demod.sp", ["chop_loss_pct"]),
    "lpf": ("benches/lpf.sp", ["dc_gain", "f0_khz", "q", "out_offset_mv", "baseband_noise_nv"]),
}

# carrier, and the windows that the chopper passes in each half period
CARRIER_HZ = 100e3
HALF_PERIOD = 5e-6
WINDOW = (1e-6, 4.95e-6)
MID_GAIN = 15
GAIN_MAX = 31
NOT_MEASURED_AF = 1e3

# fixed seeds of the model's noise sequences; the long records repeat with
# each pair of NOISE_SEEDS, because one record scatters by several percent
AMP_SEED = 1101
LPF_SEED = 2203
NOISE_SEEDS = ((1101, 2203), (1303, 2417), (1511, 2609), (1709, 2801))
CHANNEL_NOISE_DECK = "benches/channel_noise.sp"

# the agreement's transistor readings: the trim's least settling, and
# each reading held until its last two carrier periods agree
AGREEMENT_SETTLE = dict(settle_first=130e-6, settle_step=130e-6, settle_reset=130e-6)

# the agreement's codes and their two sensor levels in fF, in the session's
# order; the first level of each code continues the last one, so the sensor
# steps only where the code stays
AGREEMENT_CODES = ((MID_GAIN, (25.0, -25.0)), (0, (-25.0, 25.0)), (GAIN_MAX, (25.0, -25.0)))

# the model's own run for the noise and linearity records: RST until
# 20 us, +25 fF to 220 us, -25 fF to 420 us
CHANNEL_STEP_US = 220.0
CHANNEL_END_US = 420.0
CHANNEL_STEP_FF = 50.0

# long records
NOISE_RECORD_MS = 100.0
NOISE_SETTLE_MS = 2.0
RECORD_EVERY = 20
NOISE_BAND_HZ = (100.0, 1000.0)
WELCH_SEGMENT = 2**14
LINEARITY_LEVELS = np.arange(-50.0, 50.0 + 1e-9, 2.5)
LINEARITY_HOLD_US = 300.0
FULL_SCALE_FF = 50.0

PARAMETER_NAMES = ["cf0_ff", "cf_step_ff", "ofs_unit_ff", "ca_offset_ff", "vcar_v", "ca_gain",
                   "hp_corner_hz", "cl_bandwidth_hz", "ota_swing_v", "chop_loss", "lpf_gain",
                   "lpf_f0_hz", "lpf_q", "lpf_offset_v", "amp_noise_v", "lpf_noise_v",
                   "amp_seed", "lpf_seed"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE_LINE = spice.FAILURE_LINE


class ModelError(RuntimeError):
    """A block run, a parameter or a model run that gives no usable figure."""


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def parse_figures(text, source="output"):
    """Figures printed as 'name = number', each name with all its values.

    A line that names a figure but carries no number fails, as does any
    line that reports an error or a failed measure.
    """
    figures = {}
    for line in text.splitlines():
        if FAILURE_LINE.search(line):
            raise ModelError(f"{source}: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{source}: {name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is {word}")
        figures.setdefault(name, []).append(value)
    return figures


def require(figures, names, source):
    """The named figures, each required to be present."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def one(figures, name):
    values = figures.get(name)
    if not values:
        raise ModelError(f"no figure {name}")
    return float(np.mean(values))


def run_deck(name, deck, folder, header, netlist):
    """Run one deck in batch mode and return its figures."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / "run.sp").write_text(spice.wrapped_deck(deck, header, netlist))
    return parse_figures(spice.run_spice(folder / "run.sp", folder), name)


def block_figures(folder, header, netlist):
    """Figures of every block deck the model takes parameters from."""
    figures = {}
    for name, (deck, names) in DECKS.items():
        progress(f"block run {name}")
        figures.update(require(run_deck(name, deck, folder, header, netlist), names, name))
    return figures


def window_factor(hp_corner_hz, half=HALF_PERIOD, window=WINDOW):
    """Mean over a chopper window of a square wave through the high-pass.

    In the steady state each half period starts at 2 / (1 + exp(-half/tau))
    of the square's amplitude and decays with tau. The closed loop has
    settled long before the window opens, so only the high-pass counts.
    """
    if hp_corner_hz <= 0:
        raise ModelError(f"high-pass corner {hp_corner_hz:.4g} Hz")
    tau = 1 / (2 * math.pi * hp_corner_hz)
    start = 2 / (1 + math.exp(-half / tau))
    first, last = window
    return start * tau * (math.exp(-first / tau) - math.exp(-last / tau)) / (last - first)


def fixed_units(figures):
    """Fixed feedback in units of the gain step, from the amplifier's windows.

    The window goes as 1 / (fixed + code) in units of the step, so its
    inverse is a straight line in the code whose intercept over its slope
    is the fixed part.
    """
    codes = [0, MID_GAIN, GAIN_MAX]
    windows = [one(figures, name) for name in ("ca_window_g0_v", "ca_window_v", "ca_window_g31_v")]
    if min(windows) <= 0 or not windows[0] > windows[1] > windows[2]:
        raise ModelError("amplifier windows at codes 0, 15 and 31 do not fall with the code: "
                         + ", ".join(f"{value:.4g} V" for value in windows))
    slope, intercept = np.polyfit(codes, 1 / np.array(windows), 1)
    return intercept / slope


def parameters(figures, vcar_v):
    """Model parameters of one corner from its block figures.

    The ac run reads the amplifier's high-pass corner and its phase at the
    carrier, and the closed loop's pole is what is left of that phase once
    the high-pass lead is taken out. The gain comes from the square-wave run,
    as half the difference of the window means at +25 and -25 fF over
    Delta C x carrier / 2 / Cf at the mid code, less the high-pass droop
    that the model adds itself. Half their sum is the amplifier's offset.
    The feedback at code 0 is the array's step times the fixed units that
    the amplifier's own windows at codes 0, 15 and 31 give, so that it holds
    the wiring and the dc feedback's capacitance, which the array bench
    leaves out.
    """
    cf_step = one(figures, "step_mean_ff")
    if cf_step <= 0:
        raise ModelError(f"feedback array steps of {cf_step:.4g} fF")
    cf0 = cf_step * fixed_units(figures)
    cf_mid = cf0 + MID_GAIN * cf_step

    # high-pass lead and closed-loop lag at the carrier
    hp_corner = one(figures, "hp_corner_hz")
    if not 0 < hp_corner < CARRIER_HZ:
        raise ModelError(f"high-pass corner {hp_corner:.4g} Hz")
    lead = math.atan(hp_corner / CARRIER_HZ)
    lag = lead - math.radians(one(figures, "ca_phase_deg"))
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"closed-loop lag of {math.degrees(lag):.3g} deg at the carrier")
    bandwidth = CARRIER_HZ / math.tan(lag)
    cl_magnitude = math.cos(lag)

    # gain beside Cf and the high-pass droop, and the amplifier's own offset
    imbalance = one(figures, "ca_imbalance_ff")
    ideal = imbalance * vcar_v / 2 / cf_mid
    ca_gain = one(figures, "ca_window_v") / ideal / window_factor(hp_corner)
    ca_offset = one(figures, "ca_offset_v") / one(figures, "ca_window_v") * imbalance
    if not 0.5 < ca_gain < 1.5:
        raise ModelError(f"charge amplifier at {ca_gain:.4g} of its ideal gain")

    # low-pass: its own noise density at baseband, referred to its input
    lpf_gain = one(figures, "dc_gain")
    lpf_f0 = one(figures, "f0_khz") * 1e3
    lpf_q = one(figures, "q")
    if lpf_gain <= 0 or lpf_f0 <= 0 or lpf_q <= 0:
        raise ModelError(f"low-pass gain {lpf_gain:.4g}, f0 {lpf_f0:.4g} Hz, Q {lpf_q:.4g}")
    lpf_noise = one(figures, "baseband_noise_nv") * 1e-9 / lpf_gain

    if one(figures, "noise_af") >= NOT_MEASURED_AF:
        raise ModelError("amp_noise ran from a point off the working one")
    swing = one(figures, "ota_swing_v")
    if swing <= 0:
        raise ModelError(f"OTA output range {swing:.4g} V")

    return {
        "cf0_ff": cf0,
        "cf_step_ff": cf_step,
        "ofs_unit_ff": np.mean([one(figures, "ofs_unit_p_ff"), one(figures, "ofs_unit_n_ff")]),
        "ca_offset_ff": ca_offset,
        "vcar_v": float(vcar_v),
        "ca_gain": ca_gain,
        "hp_corner_hz": hp_corner,
        "cl_bandwidth_hz": bandwidth,
        "ota_swing_v": swing,
        "chop_loss": one(figures, "chop_loss_pct") / 100,
        "lpf_gain": lpf_gain,
        "lpf_f0_hz": lpf_f0,
        "lpf_q": lpf_q,
        "lpf_offset_v": one(figures, "out_offset_mv") * 1e-3,
        "amp_noise_v": one(figures, "out_noise_nv") * 1e-9 / cl_magnitude,
        "lpf_noise_v": lpf_noise,
        "amp_seed": AMP_SEED,
        "lpf_seed": LPF_SEED,
    }


def write_parameters(path, values):
    """Write the parameter file that the model reads with +params."""
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"{name} {float(values[name]):.9g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def compile_model(folder):
    """Compile the model and its bench with Icarus."""
    image = (Path(folder) / "naicap_model.vvp").resolve()
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
    return image


def run_model(image, params, segments, folder, name, codes=(MID_GAIN, 0, 0), noise=False,
              record=None):
    """Run the model through segments of (duration us, imbalance fF, RST),
    each with its own (gain, osign, ofs) as a fourth item where it differs.

    Returns the mean output of each segment over its last carrier period.
    """
    folder = Path(folder)
    stimulus = folder / f"{name}.stimulus"
    lines = []
    for segment in segments:
        duration, level, rst = segment[:3]
        gain, osign, ofs = segment[3] if len(segment) > 3 else codes
        lines.append(f"{duration:.9g} {level:.9g} {gain} {osign} {ofs} {rst}\n")
    stimulus.write_text("".join(lines))
    command = ["vvp", "-n", str(image), f"+params={Path(params).resolve()}",
               f"+stimulus={stimulus.resolve()}"]
    if not noise:
        command.append("+noiseless")
    if record is not None:
        command += [f"+record={Path(record).resolve()}", f"+record_every={RECORD_EVERY}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return segment_means(result.stdout + result.stderr, len(segments), result.returncode, name)


def segment_means(text, count, returncode=0, source="model"):
    """Segment means from the model bench's output, all of them or none."""
    if returncode != 0 or re.search(r"FATAL|ERROR", text):
        raise ModelError(f"{source}: Icarus failed: {text.strip()[-400:]}")
    means = {}
    for match in re.finditer(r"^segment (\d+) mean_v (\S+)$", text, re.MULTILINE):
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ModelError(f"{source}: segment {match.group(1)} reads {match.group(2)}")
        means[int(match.group(1))] = value
    if sorted(means) != list(range(count)):
        raise ModelError(f"{source}: {len(means)} of {count} segments read")
    return [means[index] for index in range(count)]


def sensitivity_error_pct(model, transistors):
    """Model against transistors, in percent of the transistors' figure."""
    if transistors == 0:
        raise ModelError("the transistors read no sensitivity")
    return 100.0 * (model - transistors) / transistors


def channel_segments(rst_us):
    """The channel bench's run as model segments, RST released at rst_us."""
    if not 0 < rst_us < CHANNEL_STEP_US - 20.0:
        raise ModelError(f"RST released at {rst_us} us, outside the channel bench's first level")
    return [(rst_us, 25.0, 1), (CHANNEL_STEP_US - rst_us, 25.0, 0),
            (CHANNEL_END_US - CHANNEL_STEP_US, -25.0, 0)]


def model_sensitivity(image, params, folder, rst_us=20.0):
    """Sensitivity of the model in the channel bench's run, in mV/fF."""
    _, positive, negative = run_model(image, params, channel_segments(rst_us), folder, "channel")
    return (positive - negative) / CHANNEL_STEP_FF * 1e3


def noise_density(time_s, value, band=NOISE_BAND_HZ):
    """Welch spectrum of a record and its mean density over a band."""
    from scipy.signal import welch

    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.size < WELCH_SEGMENT:
        raise ModelError(f"record of {time_s.size} samples is shorter than one segment")
    steps = np.diff(time_s)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise ModelError("record is not evenly sampled")
    frequency, psd = welch(value - value.mean(), fs=1.0 / steps.mean(), nperseg=WELCH_SEGMENT)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise ModelError(f"no spectrum lines between {band[0]} and {band[1]} Hz")
    return frequency, psd, float(np.sqrt(psd[inside].mean()))


def read_record(path, skip_s=0.0):
    """Time and output of a model record, from skip_s on."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] == 0 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not a record of time and output")
    keep = data[:, 0] >= skip_s
    return data[keep, 0], data[keep, 1]


def point():
    """Run folder, header and cells of the point, and its carrier."""
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = Path(spice.environment("SIGNOFF_HEADER"))
    netlist = Path(spice.environment("SIGNOFF_NETLIST"))
    try:
        vcar = float(spice.environment("SIGNOFF_VCAR"))
    except ValueError:
        raise ModelError("SIGNOFF_VCAR is not a number") from None
    return folder, header, netlist, vcar


def prepare(folder, header, netlist, vcar):
    """Block runs, the parameter file and the compiled model of a point."""
    figures = block_figures(folder, header, netlist)
    values = parameters(figures, vcar)
    params = write_parameters(folder / "naicap_model.params", values)
    for name in PARAMETER_NAMES:
        report(name, values[name])
    report("noise_estimate_af", one(figures, "noise_af"))
    report("ca_ac_gain_v", one(figures, "ca_gain_v"))
    return figures, values, params, compile_model(folder)


def transistor_codes(folder, header, netlist):
    """The transistor channel at the mid code and at both ends of the gain code.

    One ngspice session with the codes and RST from the bench: +25 and
    -25 fF at each code, RST for four carrier periods on each change, and
    each reading held until its last two carrier periods agree.
    """
    requests = [(trim.Codes(gain=gain), level) for gain, levels in AGREEMENT_CODES
                for level in levels]
    with spice.Session(folder, header, netlist, spice.Sensor(0.0, [CHANNEL_STEP_FF / 2]),
                       "codes") as session:
        values = spice.Channel(session, **AGREEMENT_SETTLE).measure(requests)
        segments = list(session.segments)
    return code_sensitivities(values), segments


def code_sensitivities(readings):
    """Sensitivity in mV/fF at each code of AGREEMENT_CODES, from its two readings in V."""
    if len(readings) != 2 * len(AGREEMENT_CODES):
        raise ModelError(f"{len(readings)} readings for {len(AGREEMENT_CODES)} codes")
    sensitivities = {}
    for position, (gain, (first_ff, second_ff)) in enumerate(AGREEMENT_CODES):
        first, second = readings[2 * position:2 * position + 2]
        sensitivities[gain] = (first - second) / (first_ff - second_ff) * 1e3
    return sensitivities


def model_segments(segments):
    """A session's segments as the model's, with its RST before each code."""
    model = []
    for index, segment in enumerate(segments):
        codes = (segment.codes.gain, segment.codes.osign, segment.codes.ofs)
        duration = (segment.stop - segment.start) * 1e6
        if index == 0:
            held = spice.RESET_START * 1e6
        elif segment.reset:
            held = spice.RESET_TIME * 1e6
        else:
            held = 0.0
        if held:
            model.append((held, segment.level, 1, codes))
        model.append((duration - held, segment.level, 0, codes))
    return model


def run_agreement():
    folder, header, netlist, vcar = point()
    _, values, params, image = prepare(folder, header, netlist, vcar)
    report("cf_fixed_units", values["cf0_ff"] / values["cf_step_ff"])

    # the transistors, then the model through the same segments
    progress("transistor channel at gain codes 15, 0 and 31, +25 and -25 fF")
    transistors, segments = transistor_codes(folder, header, netlist)
    progress("model through the same segments")
    stimulus = model_segments(segments)
    means = run_model(image, params, stimulus, folder, "codes")
    models = code_sensitivities([mean for mean, segment in zip(means, stimulus) if not segment[2]])
    errors = {}
    for gain, model in models.items():
        errors[gain] = sensitivity_error_pct(model, transistors[gain])
        report(f"model_sensitivity_code_{gain}_mv_per_ff", model)
        report(f"transistor_sensitivity_code_{gain}_mv_per_ff", transistors[gain])
        report(f"sensitivity_error_code_{gain}_pct", errors[gain])
    report("sensitivity_error_signed_pct", errors[MID_GAIN])
    report("sensitivity_error_pct", abs(errors[MID_GAIN]))
    report("code_ends_error_pct", abs(measure.worst([errors[0], errors[GAIN_MAX]])))
    report("transient_ms", segments[-1].stop * 1e3)


def seed_spread(values):
    """Mean, least, greatest and relative standard deviation of per-seed figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no usable figure from the seeded records")
    mean = float(values.mean())
    spread = float(values.std(ddof=1)) / mean * 100 if values.size > 1 and mean else 0.0
    return mean, float(values.min()), float(values.max()), spread


def run_noise():
    folder, header, netlist, vcar = point()
    figures, values, params, image = prepare(folder, header, netlist, vcar)
    sensitivity = model_sensitivity(image, params, folder)
    report("model_sensitivity_mv_per_ff", sensitivity)

    # channel estimate from .noise at the same point
    progress("channel noise estimate from .noise")
    channel = require(run_deck("channel_noise", CHANNEL_NOISE_DECK, folder, header, netlist),
                      ["noise_af"], "channel_noise")
    channel_estimate = one(channel, "noise_af")
    if channel_estimate >= NOT_MEASURED_AF:
        raise ModelError("channel_noise ran from a point off the working one")

    # the whole model, then the amplifier's noise alone, with each pair of seeds
    segments = [(20.0, 0.0, 1), (NOISE_RECORD_MS * 1e3, 0.0, 0)]
    spectra = {"all": [], "amplifier": []}
    referred = {"all": [], "amplifier": []}
    for amp_seed, lpf_seed in NOISE_SEEDS:
        seeded = dict(values, amp_seed=amp_seed, lpf_seed=lpf_seed)
        paths = {"all": write_parameters(folder / f"all_{amp_seed}.params", seeded),
                 "amplifier": write_parameters(folder / f"amplifier_{amp_seed}.params",
                                               dict(seeded, lpf_noise_v=0.0))}
        for label, path in paths.items():
            progress(f"{NOISE_RECORD_MS:g} ms record, noise of {label}, seed {amp_seed}")
            record = folder / f"record_{label}_{amp_seed}.txt"
            run_model(image, path, segments, folder, f"noise_{label}_{amp_seed}", noise=True,
                      record=record)
            time_s, value = read_record(record, NOISE_SETTLE_MS * 1e-3)
            frequency, spectrum, density = noise_density(time_s, value)
            spectra[label].append(spectrum)
            referred[label].append(density / (sensitivity * 1e-3) * 1e3)
            report(f"{label}_in_af_seed{amp_seed}", referred[label][-1])
            record.unlink()

    # mean and scatter over the seeds
    for label in ("all", "amplifier"):
        mean, least, greatest, spread = seed_spread(referred[label])
        report(f"{label}_in_af", mean)
        report(f"{label}_in_af_min", least)
        report(f"{label}_in_af_max", greatest)
        report(f"{label}_in_af_spread_pct", spread)
        report(f"{label}_out_nv_rthz", mean * 1e-3 * sensitivity * 1e-3 * 1e9)
    estimate = one(figures, "noise_af")
    report("amplifier_against_estimate", np.mean(referred["amplifier"]) / estimate)
    report("channel_estimate_af", channel_estimate)
    report("all_against_channel_estimate", np.mean(referred["all"]) / channel_estimate)
    report("seeds", len(NOISE_SEEDS))

    # mean spectrum for the plot
    with open(folder / "model_spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "all_v2_per_hz", "amplifier_v2_per_hz",
                         f"estimate_v_rthz={estimate * 1e-3 * sensitivity * 1e-3:.6g}",
                         f"channel_v_rthz={channel_estimate * 1e-3 * sensitivity * 1e-3:.6g}",
                         f"corner={os.environ.get('SIGNOFF_CORNER', '')}"])
        for row in zip(frequency, np.mean(spectra["all"], axis=0),
                       np.mean(spectra["amplifier"], axis=0)):
            writer.writerow([f"{item:.6g}" for item in row])


def run_linearity():
    folder, header, netlist, vcar = point()
    _, _, params, image = prepare(folder, header, netlist, vcar)
    progress(f"staircase of {len(LINEARITY_LEVELS)} levels over +/-{FULL_SCALE_FF:g} fF")
    segments = [(20.0, LINEARITY_LEVELS[0], 1)]
    segments += [(LINEARITY_HOLD_US, level, 0) for level in LINEARITY_LEVELS]
    outputs = run_model(image, params, segments, folder, "linearity")[1:]
    slope, intercept = np.polyfit(LINEARITY_LEVELS, outputs, 1)
    error = (np.array(outputs) - (slope * LINEARITY_LEVELS + intercept)) / slope
    report("sensitivity_mv_per_ff", slope * 1e3)
    report("nonlinearity_pct", measure.nonlinearity_pct(LINEARITY_LEVELS, outputs, FULL_SCALE_FF))
    with open(folder / "model_linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["imbalance_ff", "out_v", "error_pct_fs",
                         f"corner={os.environ.get('SIGNOFF_CORNER', '')}"])
        for level, value, deviation in zip(LINEARITY_LEVELS, outputs, error):
            writer.writerow([f"{level:.6g}", f"{value:.9g}",
                             f"{deviation / FULL_SCALE_FF * 100:.6g}"])


def read_spectra(folder, name):
    """Rows and header of each corner's CSV file under a run folder."""
    found = []
    for path in sorted(Path(folder).rglob(name)):
        with open(path) as handle:
            rows = list(csv.reader(handle))
        if len(rows) < 2:
            raise ModelError(f"{path}: no data rows")
        header = dict(item.split("=", 1) for item in rows[0] if "=" in item)
        try:
            data = np.array(rows[1:], dtype=float)
        except ValueError as error:
            raise ModelError(f"{path}: unparsed row: {error}") from None
        found.append((header, data))
    if not found:
        raise ModelError(f"no {name} under {folder}")
    return found


def plot(kind, folder, target):
    """Small PNG of the noise spectra or the linearity error of every corner."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    if kind == "noise":
        for header, data in read_spectra(folder, "model_spectrum.csv"):
            keep = data[:, 0] > 0
            line, = axis.loglog(data[keep, 0], np.sqrt(data[keep, 1]) * 1e9,
                                label=f"model, {header['corner']}")
            axis.axhline(float(header["estimate_v_rthz"]) * 1e9, color=line.get_color(),
                         linestyle="--", linewidth=1)
            if "channel_v_rthz" in header:
                axis.axhline(float(header["channel_v_rthz"]) * 1e9, color=line.get_color(),
                             linestyle=":", linewidth=1)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("output noise (nV/rtHz)")
        axis.set_title(f"Model output noise, 100 ms, mean of {len(NOISE_SEEDS)} seeds\n"
                       "dashed: amplifier .noise at the carrier, dotted: channel estimate",
                       fontsize=9)
    else:
        for header, data in read_spectra(folder, "model_linearity.csv"):
            axis.plot(data[:, 0], data[:, 2], marker=".", label=header["corner"])
        axis.set_xlabel("imbalance C1 - C2 (fF)")
        axis.set_ylabel("error from line (% FS)")
        axis.set_title("Model linearity over +/-50 fF")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(target)
    progress(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="naicap real-number model benches")
    parser.add_argument("bench", choices=["agreement", "noise", "linearity", "plot-noise",
                                          "plot-linearity"])
    parser.add_argument("folder", nargs="?", help="run folder of the plots")
    parser.add_argument("target", nargs="?", help="PNG file of the plots")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.bench.startswith("plot-"):
            if not args.folder or not args.target:
                parser.error("a plot needs a run folder and a PNG file")
            plot(args.bench[5:], args.folder, args.target)
            return 0
        {"agreement": run_agreement, "noise": run_noise, "linearity": run_linearity}[args.bench]()
    except (ModelError, spice.SpiceError, measure.MeasureError, OSError,
            subprocess.TimeoutExpired) as error:
        progress(f"failed: {error}")
        return 1
    progress(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
