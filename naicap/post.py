"""Figures computed after a bench deck has written its waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from naicap import measure, spice

PERIOD = 10e-6
SETTLE_V = 1e-3
MATCH_PCT = 3.0
FLOOR_MV_PER_FF = 1.6
IMBALANCE_FF = 25.0
NOT_STARTED_US = 1e6
FINAL_WINDOW = 50e-6
START_MATCH_PCT = 0.5
DISPLACED_V = 0.49
DISPLACED_TOLERANCE_V = 0.02

RECOVERY_PCT = 1.0
REFERENCE_WINDOW = 40e-6
RECOVERY_ROOM = 400e-6
SHOCK_FF = 300.0
NOT_RECOVERED_US = 1e6
NOT_MEASURED_MV = 1e6
NOT_MEASURED_PCT = 1e6


def period_means(time, value, period=PERIOD):
    """Mean over each whole carrier period, stamped at the period's end."""
    count = int(np.floor(time[-1] / period + 1e-6))
    ends = np.minimum(period * np.arange(1, count + 1), time[-1])
    means = [measure.window_mean(time, value, end - period, end) for end in ends]
    return ends, np.array(means)


def final_mean(run, names=("v(outp)", "v(outn)")):
    """Differential output over the last carrier periods of a run."""
    difference = run[names[0]] - run[names[1]]
    stop = run["time"][-1]
    return measure.window_mean(run["time"], difference, stop - FINAL_WINDOW, stop)


def report(name, value):
    print(f"{name} = {value:.6g}")


def start_error_pct(run, reference):
    """Distance of a run's final reading from the reference, in percent."""
    return abs(final_mean(run) - reference) / abs(reference) * 100


def start_settle_us(run, reference, tolerance_pct=START_MATCH_PCT):
    """Time after which the period means stay within tolerance of the reference."""
    ends, means = period_means(run["time"], run["v(outp)"] - run["v(outn)"])
    try:
        return measure.settle_time(ends, means, reference, abs(reference) * tolerance_pct / 100) * 1e6
    except measure.MeasureError:
        return NOT_STARTED_US


def reference_reading(folder, names=("v(outp)", "v(outn)")):
    """Reading of the run from the operating point, or None for a dead channel."""
    normal = measure.read_wrdata(folder / "normal.txt", list(names))
    reference = final_mean(normal)
    report("reference_mv", reference * 1e3)

    # a channel that never started also ends near 0 V, so check the level
    floor = FLOOR_MV_PER_FF * IMBALANCE_FF * 1e-3
    if reference < floor:
        print(f"start-up failed: operating-point start reads {reference * 1e3:.2f} mV, "
              f"floor {floor * 1e3:.1f} mV", file=sys.stderr)
        return None
    return reference


def startup(folder):
    names = ["v(outp)", "v(outn)"]
    ramp = measure.read_wrdata(folder / "ramp.txt", names)
    early = measure.read_wrdata(folder / "early.txt", names + ["v(x1.rst)", "v(x1.phi1)"])
    final = final_mean(ramp)
    report("final_mv", final * 1e3)
    reference = reference_reading(folder)
    if reference is None:
        report("settle_us", NOT_STARTED_US)
        report("early_error_pct", NOT_MEASURED_PCT)
        report("early_rst_release_us", 0)
        return

    # RSTN released early: RST holds until PHI1 runs, then the reading settles
    phases = edges(early["time"], early["v(x1.phi1)"], level=0.5 * early["v(x1.phi1)"].max())[0]
    rst = early["v(x1.rst)"]
    falls = edges(early["time"], rst / max(rst.max(), 1e-3))[1]
    if not phases or not falls:
        print("early start: PHI1 never ran or RST never fell", file=sys.stderr)
        report("early_rst_release_us", 0)
    else:
        report("early_phase_start_us", phases[0] * 1e6)
        report("early_rst_release_us", (falls[0] - phases[0]) * 1e6)
    report("early_error_pct", start_error_pct(early, reference))
    report("early_settle_us", start_settle_us(early, reference))

    mismatch = abs(final - reference) / abs(reference) * 100
    if mismatch > MATCH_PCT:
        print(f"start-up failed: final {final * 1e3:.2f} mV, operating-point start "
              f"{reference * 1e3:.2f} mV", file=sys.stderr)
        report("settle_us", NOT_STARTED_US)
        return

    # settling of the carrier-period means to within 1 mV of the final value
    ends, means = period_means(ramp["time"], ramp["v(outp)"] - ramp["v(outn)"])
    report("settle_us", measure.settle_time(ends, means, final, SETTLE_V) * 1e6)


def restart(folder):
    names = ["v(outp)", "v(outn)"]
    norst = measure.read_wrdata(folder / "norst.txt", names)
    displaced = measure.read_wrdata(folder / "displaced.txt", names + ["v(inp)", "v(inn)"])
    reference = reference_reading(folder)
    if reference is None:
        report("norst_error_pct", NOT_MEASURED_PCT)
        report("displaced_error_pct", NOT_MEASURED_PCT)
        return

    # starts without reset, held to the reset-started reading
    summing = (displaced["v(inp)"][0] + displaced["v(inn)"][0]) / 2
    report("displaced_start_v", summing)
    for label, run in (("norst", norst), ("displaced", displaced)):
        if label == "displaced" and abs(summing - DISPLACED_V) > DISPLACED_TOLERANCE_V:
            print(f"displaced start began at {summing:.3f} V, not {DISPLACED_V} V", file=sys.stderr)
            report("displaced_error_pct", NOT_MEASURED_PCT)
            continue
        report(f"{label}_error_pct", start_error_pct(run, reference))
        report(f"{label}_settle_us", start_settle_us(run, reference))


def edges(time, control, level=0.5):
    """Rising and falling crossings of a bench control, as (rises, falls)."""
    above = np.asarray(control, dtype=float) > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    rises = [float(time[index + 1]) for index in steps if above[index + 1]]
    falls = [float(time[index + 1]) for index in steps if not above[index + 1]]
    return rises, falls


def shock_window(time, control):
    """Start and release of the one shock that a control switches."""
    rises, falls = edges(time, control)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise measure.MeasureError(f"expected one shock, found {len(rises)} starts and {len(falls)} releases")
    return rises[0], falls[0]


def settled(means, step):
    """True when the last two period means agree, as the trim's readings must."""
    if len(means) < 2:
        raise measure.MeasureError("fewer than two carrier periods to compare")
    return abs(means[-1] - means[-2]) <= max(spice.Channel.SETTLED_V, spice.SETTLED * abs(step))


def recovery_time(ends, means, reference, release, stop, tolerance_pct=RECOVERY_PCT):
    """Time from the release until the period means stay within tolerance.

    Only whole periods after the release and up to stop are judged. A run that
    is still outside the band at stop has not recovered.
    """
    inside = (ends - PERIOD >= release) & (ends <= stop + 1e-12)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no carrier periods between the release and the end of the window")
    window_ends = ends[inside]
    error = np.abs(means[inside] - reference) > abs(reference) * tolerance_pct / 100
    if error[-1]:
        return NOT_RECOVERED_US * 1e-6
    outside = np.nonzero(error)[0]
    if outside.size == 0:
        return window_ends[0] - PERIOD - release
    return window_ends[outside[-1]] - release


def overload_failed(reason):
    """Failing figures of an overload run that cannot be judged."""
    print(f"overload bench failed: {reason}", file=sys.stderr)
    report("recovery_us", NOT_RECOVERED_US)
    report("cm_excursion_mv", NOT_MEASURED_MV)


def overload(folder):
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(ctlpa)", "v(ctlna)"]
    run = measure.read_wrdata(folder / "overload.txt", names)
    time = run["time"]
    positive = shock_window(time, run["v(ctlpa)"])
    negative = shock_window(time, run["v(ctlna)"])
    if not positive[1] < negative[0]:
        raise measure.MeasureError("the negative shock starts before the positive one is released")

    ends, output = period_means(time, run["v(outp)"] - run["v(outn)"])
    _, common = period_means(time, (run["v(inp)"] + run["v(inn)"]) / 2)
    before = (ends > positive[0] - REFERENCE_WINDOW) & (ends <= positive[0])
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError("too little run before the first shock")
    reference = float(np.mean(output[before]))
    common_before = float(np.mean(common[before]))
    report("reference_mv", reference * 1e3)
    if not settled(output[before], reference):
        overload_failed(f"the reading before the shocks still moves, "
                        f"{(output[before][-1] - output[before][-2]) * 1e3:.3f} mV in its last period")
        return

    # the reading must be a live channel's, and each shock must reach the output
    floor = FLOOR_MV_PER_FF * IMBALANCE_FF * 1e-3
    swing = FLOOR_MV_PER_FF * (SHOCK_FF - IMBALANCE_FF) * 1e-3 / 4
    during_positive = output[(ends > positive[0]) & (ends <= positive[1])]
    during_negative = output[(ends > negative[0]) & (ends <= negative[1])]
    if reference < floor or during_positive.size == 0 or during_negative.size == 0 \
            or during_positive.max() < reference + swing or during_negative.min() > reference - swing:
        overload_failed(f"reading {reference * 1e3:.2f} mV before the shocks, "
                        f"floor {floor * 1e3:.1f} mV, or a shock that did not reach the output")
        return

    # recovery of each shock, judged until the next shock or the end of the
    # run, which must leave room after a late return and end settled
    recoveries = []
    for label, (start, release), stop in (("pos", positive, negative[0]),
                                          ("neg", negative, time[-1])):
        if stop - release < RECOVERY_ROOM - 1e-9:
            raise measure.MeasureError(f"{label} shock: {(stop - release) * 1e6:.0f} us to recover in, "
                                       f"less than {RECOVERY_ROOM * 1e6:.0f} us")
        seconds = recovery_time(ends, output, reference, release, stop)
        window = output[(ends - PERIOD >= release) & (ends <= stop + 1e-12)]
        if seconds < NOT_RECOVERED_US * 1e-6 and not settled(window, reference):
            print(f"{label} shock: still moving by {(window[-1] - window[-2]) * 1e3:.3f} mV "
                  f"a period at {stop * 1e6:.0f} us", file=sys.stderr)
            seconds = NOT_RECOVERED_US * 1e-6
        if seconds >= NOT_RECOVERED_US * 1e-6:
            print(f"{label} shock: not within {RECOVERY_PCT} % of {reference * 1e3:.3f} mV "
                  f"by {stop * 1e6:.0f} us", file=sys.stderr)
        report(f"recovery_{label}_us", seconds * 1e6)
        recoveries.append(seconds * 1e6)
    report("recovery_us", measure.worst(recoveries))

    # common mode of the summing nodes against its value before the shocks
    after = ends > positive[0]
    excursion = np.abs(common[after] - common_before)
    report("cm_before_v", common_before)
    report("cm_excursion_mv", float(excursion.max()) * 1e3)


RIPPLE_V = 10e-3
RIPPLE_START = 300e-6
SLOW_RIPPLE_HZ = 1e3


def ripple_shift(run):
    """Shift of the period means from the last period before the ripple to the end."""
    ends, means = period_means(run["time"], run["v(outp)"] - run["v(outn)"])
    before = means[ends <= RIPPLE_START + 1e-12]
    if before.size < 2 or ends[-1] < RIPPLE_START + 2 * PERIOD:
        raise measure.MeasureError("too little run before or after the ripple starts")
    if not settled(before, before[-1]) or not settled(means, before[-1]):
        raise measure.MeasureError("a reading of the ripple run still moves in its last period")
    return means[-1] - before[-1], before[-1]


def slow_ripple(run, frequency=SLOW_RIPPLE_HZ):
    """Amplitude of the output's component at the ripple's frequency.

    A whole number of ripple periods from the ripple's start is fitted with a
    sine, a cosine and a constant over the carrier-period means.
    """
    ends, means = period_means(run["time"], run["v(outp)"] - run["v(outn)"])
    cycles = np.floor((ends[-1] - RIPPLE_START) * frequency + 1e-6)
    if cycles < 1:
        raise measure.MeasureError("less than one period of the slow ripple")
    inside = (ends - PERIOD >= RIPPLE_START - 1e-12) & (ends <= RIPPLE_START + cycles / frequency + 1e-12)
    middle = ends[inside] - PERIOD / 2
    phase = 2 * np.pi * frequency * (middle - RIPPLE_START)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, means[inside], rcond=None)
    # a period mean of a sine is the sine times sinc of the period
    sinc = np.sinc(frequency * PERIOD)
    return float(np.hypot(coefficients[0], coefficients[1]) / sinc)


def psrr(folder):
    names = ["v(outp)", "v(outn)", "v(vdd)"]
    runs = {name: measure.read_wrdata(folder / f"{name}.txt", names)
            for name in ("carrier", "edges", "slow")}
    shifts = {}
    for name in ("carrier", "edges"):
        shifts[name], reading = ripple_shift(runs[name])
    sensitivity = reading / IMBALANCE_FF
    if sensitivity < FLOOR_MV_PER_FF * 1e-3:
        raise measure.MeasureError(f"the channel reads {reading * 1e3:.2f} mV at {IMBALANCE_FF:g} fF")
    report("reading_mv", reading * 1e3)
    for name in ("carrier", "edges"):
        report(f"{name}_shift_uv", shifts[name] * 1e6)
        report(f"{name}_af_per_mv", shifts[name] / sensitivity / (RIPPLE_V * 1e3) * 1e3)
    amplitude = slow_ripple(runs["slow"])
    report("slow_amplitude_uv", amplitude * 1e6)
    report("slow_af_per_mv", amplitude / sensitivity / (RIPPLE_V * 1e3) * 1e3)


COMMANDS = {"startup": startup, "restart": restart, "overload": overload, "psrr": psrr}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m naicap.post {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](folder)
    except measure.MeasureError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
