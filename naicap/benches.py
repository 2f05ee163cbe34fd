"""Command benches: trim and linearity, run by signoff at each point."""

import argparse
import sys
import time
from pathlib import Path

from naicap import measure, spice, trim

TRIM_VDD = 1.2
TRIM_TEMP = 27
IMBALANCE_FF = 30.0
LINEARITY_LEVELS = [-25.0, -50.0, 0.0, 50.0, 25.0]
FULL_SCALE_FF = 50.0


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def simulators():
    """Simulators at the trim conditions and at the point itself."""
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = spice.environment("SIGNOFF_HEADER")
    netlist = spice.environment("SIGNOFF_NETLIST")
    trim_header = spice.point_header(header, folder / "trim_header.spice", TRIM_VDD, TRIM_TEMP)
    at_trim = spice.Simulator(folder / "trim", trim_header, netlist)
    at_point = spice.Simulator(folder / "held", header, netlist)
    return at_trim, at_point


def report_trim(result, label):
    codes = result.codes
    report(f"gain_code_{label}", codes.gain)
    report(f"osign_{label}", codes.osign)
    report(f"ofs_code_{label}", codes.ofs)
    report(f"trim_sensitivity_{label}", result.sensitivity_mv_per_ff)
    if result.clamped:
        progress(f"{label}: code clamped (gain {result.gain_clamped}, offset {result.offset_clamped})")


def run_trim():
    at_trim, at_point = simulators()
    channel = spice.Channel(at_trim)

    # trim the die with +30 fF of sensor imbalance
    progress("trim at 1.2 V, 27 C, sensor imbalance +30 fF")
    result = trim.trim(channel, IMBALANCE_FF)
    report_trim(result, "pos")
    report("lsb_ff", result.lsb_ff)
    report("predicted_gain", result.predicted_gain)

    # offset code for the die with -30 fF
    progress("offset trim, sensor imbalance -30 fF")
    negative, clamped = trim.offset_trim(channel, result.codes.gain, result.lsb_ff,
                                         result.sensitivity_mv_per_ff, -IMBALANCE_FF)
    report("osign_neg", negative.osign)
    report("ofs_code_neg", negative.ofs)
    if clamped:
        progress("-30 fF: offset code clamped")

    # hold the codes at the point's supply and temperature
    progress("held codes at the point")
    held = spice.Channel(at_point)
    step = trim.STEP_FF
    readings = held.measure([
        (result.codes, IMBALANCE_FF), (result.codes, IMBALANCE_FF + step),
        (negative, -IMBALANCE_FF), (negative, -IMBALANCE_FF + step),
    ])
    offsets = []
    for index in (0, 2):
        zero, stepped = readings[index], readings[index + 1]
        sensitivity = (stepped - zero) / step * 1e3
        report("sensitivity_mv_per_ff", sensitivity)
        offsets.append(zero * 1e3 / sensitivity)
    for value in offsets:
        report("offset_signed_ff", value)
    report("offset_ff", abs(measure.worst(offsets)))


def run_linearity():
    at_trim, at_point = simulators()

    # trim at zero imbalance
    progress("trim at 1.2 V, 27 C")
    result = trim.trim(spice.Channel(at_trim), 0.0)
    report_trim(result, "zero")

    # hold the codes and step the imbalance through five levels in one run
    steps = spice.Staircase(LINEARITY_LEVELS, first=300e-6, dwell=250e-6)
    probes = ("v(outp)", "v(outn)", "v(x1.xdut.cap)", "v(x1.xdut.can)")
    progress("staircase at the point: " + " ".join(f"{level:g}" for level in LINEARITY_LEVELS))
    (data,) = at_point.run([spice.Run(result.codes, steps, steps.stop, probes)])

    # settled level at the end of each hold
    outputs = [measure.window_mean(data["time"], spice.differential(data), end - 50e-6, end)
               for end in steps.ends()]
    for level, value in zip(LINEARITY_LEVELS, outputs):
        progress(f"{level:+.0f} fF: {value * 1e3:.3f} mV")
    report("nonlinearity_pct", measure.nonlinearity_pct(LINEARITY_LEVELS, outputs, FULL_SCALE_FF))

    # OTA output excursion after the reset
    after = data["time"] > 30e-6
    report("ota_peak_v", max(data["v(x1.xdut.cap)"][after].max(), data["v(x1.xdut.can)"][after].max()))
    report("ota_min_v", min(data["v(x1.xdut.cap)"][after].min(), data["v(x1.xdut.can)"][after].min()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="naicap command benches")
    parser.add_argument("bench", choices=["trim", "linearity"])
    args = parser.parse_args(argv)
    started = time.time()
    try:
        {"trim": run_trim, "linearity": run_linearity}[args.bench]()
    except (spice.SpiceError, trim.TrimError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        return 1
    progress(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
