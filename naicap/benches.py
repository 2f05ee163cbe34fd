"""Command benches: trim, linearity and start-up, run by signoff at each point."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from naicap import measure, model, post, spice, trim

TRIM_VDD = 1.2
TRIM_TEMP = 27
IMBALANCE_FF = 30.0
LINEARITY_LEVELS = [-50.0, -25.0, 0.0, 25.0, 50.0]
FULL_SCALE_FF = 50.0

# sensors: +30/+50/-30 fF for the trim, 0/+20 fF for the linearity trim,
# and -50 to +50 fF in steps of 25 fF for the staircase
TRIM_SENSOR = (10.0, [30.0, 10.0])
ZERO_SENSOR = (10.0, [10.0])
STAIRCASE_SENSOR = (0.0, [25.0, 12.5, 12.5])

# The mid-code step goes from one die to the other (+30 to -30 fF), the
# later steps from +30 to +50 fF with the offset cancelled. The channel's
# even-order nonlinearity makes the second chord's sensitivity higher: by
# 0.26 to 0.74 %, 0.50 % on average, in the trim runs of commit 91ee54b at
# tt (nine dies), slow_cold and fast_hot. The first code is aimed with the
# mean; every code is still chosen from measured sensitivities.
TWO_DIE_RATIO = 1.005

# Least settling after the first RST, after a sensor step and after a code
# change with its RST. The output's low-pass (10 kHz, Q 0.7) overshoots by
# about 4 % and peaks 120 us after a step at slow_cold, so no reading is
# taken before 130 us, where a flat top could pass for a settled output.
# From there a reading is held until its last two carrier periods agree
# (spice.Channel), which at slow_cold came within 0.2 % of a 400 us run.
# A reading that starts near its final value (trimmed codes) has no such
# overshoot and is taken sooner after a code change, but never sooner than
# 130 us after a session starts, because the output's common mode comes up
# from the low-pass's open input in 60 to 130 us. The staircase climbs in
# equal steps, so the part of each step not yet settled is the same at every
# level and the line fit takes it up as an offset; its first level comes
# from zero, twice as far, so it gets longer, and every level is held to
# 0.1 %.
FROM_ZERO = dict(settle_first=130e-6, settle_step=130e-6, settle_reset=130e-6)
NEAR_ZERO = dict(settle_first=130e-6, settle_step=130e-6, settle_reset=80e-6)
STAIRCASE = dict(settle_first=250e-6, settle_step=130e-6, settle_reset=130e-6, settled=1e-3)
LONG = dict(settle_first=390e-6, settle_step=400e-6, settle_reset=360e-6)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def sessions():
    """Headers at the trim conditions and at the point itself, and the cells."""
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = spice.environment("SIGNOFF_HEADER")
    netlist = spice.environment("SIGNOFF_NETLIST")
    trim_header = spice.point_header(header, folder / "trim_header.spice", TRIM_VDD, TRIM_TEMP)
    return folder, trim_header, Path(header), Path(netlist)


def report_trim(result, label):
    codes = result.codes
    report(f"gain_code_{label}", codes.gain)
    report(f"osign_{label}", codes.osign)
    report(f"ofs_code_{label}", codes.ofs)
    report(f"trim_sensitivity_{label}", result.sensitivity_mv_per_ff)
    report("lsb_ff", result.lsb_ff)
    report("predicted_gain", result.predicted_gain)
    report("codes_measured", len(result.candidates))
    report("gain_clamped", int(result.gain_clamped))
    report("offset_clamped", int(result.offset_clamped))


def trim_two_dies(folder, trim_header, netlist):
    """Trim the die with +30 fF; the mid-code step to -30 fF reads the other die."""
    with spice.Session(folder, trim_header, netlist, spice.Sensor(*TRIM_SENSOR), "trim") as session:
        result = trim.trim(spice.Channel(session, **FROM_ZERO), IMBALANCE_FF,
                           mid_step_ff=-2 * IMBALANCE_FF, mid_ratio=TWO_DIE_RATIO)
    units = trim.offset_units(result.mid_offsets_ff[1], result.lsb_ff)
    negative, clamped = trim.codes_from_signed(result.codes.gain, units)
    return result, negative, clamped, session


def held_requests(result, negative):
    """The other die first, then this one at rest and stepped."""
    return [(negative, -IMBALANCE_FF), (result.codes, IMBALANCE_FF),
            (result.codes, IMBALANCE_FF + trim.STEP_FF)]


def run_trim():
    folder, trim_header, header, netlist = sessions()

    # trim both dies at 1.2 V and 27 C
    progress("trim at 1.2 V, 27 C, sensor imbalance +30 fF and -30 fF")
    result, negative, clamped, session = trim_two_dies(folder, trim_header, netlist)
    elapsed = session.elapsed
    report_trim(result, "pos")
    report("osign_neg", negative.osign)
    report("ofs_code_neg", negative.ofs)
    report("offset_clamped_neg", int(clamped))

    # hold both dies' codes at the point's supply and temperature
    progress("held codes at the point")
    with spice.Session(folder, header, netlist, spice.Sensor(*TRIM_SENSOR), "held") as session:
        zero_neg, zero_pos, stepped = spice.Channel(session, **NEAR_ZERO).measure(
            held_requests(result, negative))
        elapsed += session.elapsed
    sensitivity = (stepped - zero_pos) / trim.STEP_FF * 1e3
    report("sensitivity_mv_per_ff", sensitivity)
    offsets = [zero_pos * 1e3 / sensitivity, zero_neg * 1e3 / sensitivity]
    for value in offsets:
        report("offset_signed_ff", value)
    report("offset_ff", abs(measure.worst(offsets)))
    report("transient_ms", elapsed * 1e3)


def run_linearity():
    folder, trim_header, header, netlist = sessions()

    # trim at zero imbalance
    progress("trim at 1.2 V, 27 C")
    with spice.Session(folder, trim_header, netlist, spice.Sensor(*ZERO_SENSOR), "trim") as session:
        result = trim.trim(spice.Channel(session, **FROM_ZERO), 0.0)
        elapsed = session.elapsed
    report_trim(result, "zero")

    # hold the codes and step the imbalance through five levels in one run
    progress("staircase at the point: " + " ".join(f"{level:g}" for level in LINEARITY_LEVELS))
    with spice.Session(folder, header, netlist, spice.Sensor(*STAIRCASE_SENSOR), "held") as session:
        outputs = spice.Channel(session, **STAIRCASE).measure(
            [(result.codes, level) for level in LINEARITY_LEVELS])
        elapsed += session.elapsed
        data = session.data
    for level, value in zip(LINEARITY_LEVELS, outputs):
        progress(f"{level:+.0f} fF: {value * 1e3:.3f} mV")
    report("nonlinearity_pct", measure.nonlinearity_pct(LINEARITY_LEVELS, outputs, FULL_SCALE_FF))

    # OTA output excursion after the reset
    after = data["time"] > spice.RESET_START + 10e-6
    report("ota_peak_v", max(data["v(x1.xdut.cap)"][after].max(), data["v(x1.xdut.can)"][after].max()))
    report("ota_min_v", min(data["v(x1.xdut.cap)"][after].min(), data["v(x1.xdut.can)"][after].min()))
    report("transient_ms", elapsed * 1e3)


GAIN_CODES = [3, 7, 11, 15, 19, 23, 27]


def run_gaincode():
    """Sensitivity over the gain code at the trim conditions, for the trim model.

    The sensitivity goes as 1/(F + code) when each switched unit adds what
    a fixed one does, so 1/S is a straight line in the code, and its
    intercept over its slope is F in units: the trim model's constant.
    """
    folder, trim_header, _, netlist = sessions()
    progress("sensitivity at gain codes " + " ".join(str(code) for code in GAIN_CODES))
    requests = []
    for code in GAIN_CODES:
        codes = trim.Codes(gain=code)
        requests += [(codes, 0.0), (codes, trim.STEP_FF)]
    with spice.Session(folder, trim_header, netlist, spice.Sensor(*ZERO_SENSOR), "gaincode") as session:
        outputs = spice.Channel(session, **FROM_ZERO).measure(requests)
    sensitivities = [(stepped - zero) / trim.STEP_FF * 1e3
                     for zero, stepped in zip(outputs[0::2], outputs[1::2])]
    for code, value in zip(GAIN_CODES, sensitivities):
        report(f"sensitivity_code_{code}", value)
    slope, intercept = np.polyfit(GAIN_CODES, 1 / np.array(sensitivities), 1)
    report("model_units", intercept / slope)
    fitted = 1 / (intercept + slope * np.array(GAIN_CODES))
    report("model_error_pct", float(np.max(np.abs(fitted / sensitivities - 1))) * 100)
    report("transient_ms", session.elapsed * 1e3)


def replay(folder, header, netlist, segments, durations, name):
    """Readings of recorded segments' codes and levels with other settling."""
    with spice.Session(folder, header, netlist, spice.Sensor(*TRIM_SENSOR), name) as session:
        return spice.Channel(session, **durations).measure(
            [(segment.codes, segment.level) for segment in segments])


def run_settle():
    folder, trim_header, header, netlist = sessions()

    # the trim point as the trim bench runs it
    progress("trim point with the bench's settling")
    result, negative, _, session = trim_two_dies(folder, trim_header, netlist)
    trim_segments = list(session.segments)
    short_trim = [reading.value for reading in _readings(session)]
    with spice.Session(folder, header, netlist, spice.Sensor(*TRIM_SENSOR), "held") as session:
        short_held = spice.Channel(session, **NEAR_ZERO).measure(held_requests(result, negative))
        held_segments = list(session.segments)

    # the same codes and levels, each held 400 us
    progress("the same segments held 400 us each")
    long_trim = replay(folder, trim_header, netlist, trim_segments, LONG, "trim_long")
    long_held = replay(folder, header, netlist, held_segments, LONG, "held_long")

    # differences, in mV and in % of the step into each segment
    worst = 0.0
    for label, short, long in (("trim", short_trim, long_trim), ("held", short_held, long_held)):
        previous = 0.0
        for index, (fast, slow) in enumerate(zip(short, long)):
            error = (fast - slow) * 1e3
            report(f"{label}_{index}_error_mv", error)
            step = abs(slow - previous) * 1e3
            if step > 5.0:
                worst = max(worst, abs(error) / step * 100)
            previous = slow
    report("step_error_pct", worst)
    sensitivity = (short_held[2] - short_held[1]) / (long_held[2] - long_held[1])
    report("sensitivity_error_pct", (sensitivity - 1) * 100)
    long_sensitivity = (long_held[2] - long_held[1]) / trim.STEP_FF * 1e3
    offsets = [(fast - slow) * 1e3 / long_sensitivity
               for fast, slow in zip(short_held[:2], long_held[:2])]
    report("offset_error_ff", abs(measure.worst(offsets)))


STARTUP_DECK = "benches/startup.sp"
STARTUP_RUNS = ["normal", "ramp", "early"]
PSRR_DECK = "benches/psrr.sp"
PSRR_RUNS = ["carrier", "edges", "slow"]


def run_variants(deck, parameter, names):
    """Run a deck once for each name, with its parameter at the name's index.

    The co-simulated logic runs once in an ngspice session, so a deck with
    naicap_ctrl runs each of its cases in a session of its own; each writes
    NAME.txt.
    """
    folder = Path(spice.environment("SIGNOFF_DIR"))
    text = spice.wrapped_deck(deck, spice.environment("SIGNOFF_HEADER"),
                              spice.environment("SIGNOFF_NETLIST"))
    default = f"\n.param {parameter}=0\n"
    if default not in text:
        raise spice.SpiceError(f"{deck}: no '.param {parameter}=0' line to set")
    spice.write_spiceinit(folder)
    for index, name in enumerate(names):
        progress(f"run {name} of {deck}")
        path = folder / f"{name}.sp"
        path.write_text(text.replace(default, f"\n.param {parameter}={index}\n", 1))
        spice.run_spice(path, folder)
        if not (folder / f"{name}.txt").exists():
            raise spice.SpiceError(f"run {name} of {deck} wrote no waveform")
    return folder


def run_startup():
    post.startup(run_variants(STARTUP_DECK, "startrun", STARTUP_RUNS))


def run_psrr():
    post.psrr(run_variants(PSRR_DECK, "psrrrun", PSRR_RUNS))


def _readings(session):
    return [spice.read_state(session.data, segment.stop - spice.WINDOW, segment.stop)
            for segment in session.segments]


def main(argv=None):
    parser = argparse.ArgumentParser(description="naicap command benches")
    parser.add_argument("bench", choices=["trim", "linearity", "settle", "gaincode", "startup", "psrr"])
    args = parser.parse_args(argv)
    started = time.time()
    try:
        {"trim": run_trim, "linearity": run_linearity, "settle": run_settle,
         "gaincode": run_gaincode, "startup": run_startup, "psrr": run_psrr}[args.bench]()
    except (spice.SpiceError, trim.TrimError, measure.MeasureError, model.ModelError) as error:
        progress(f"failed: {error}")
        return 1
    progress(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
