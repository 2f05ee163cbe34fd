"""Figures computed after a bench deck has written its waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from naicap import measure

PERIOD = 10e-6
SETTLE_V = 1e-3
MATCH_PCT = 3.0
FLOOR_MV_PER_FF = 1.6
IMBALANCE_FF = 25.0
NOT_STARTED_US = 1e6


def period_means(time, value, period=PERIOD):
    """Mean over each whole carrier period, stamped at the period's end."""
    ends = np.arange(period, time[-1] + 1e-12, period)
    means = [measure.window_mean(time, value, end - period, end) for end in ends]
    return ends, np.array(means)


def startup(folder):
    names = ["v(outp)", "v(outn)"]
    ramp = measure.read_wrdata(folder / "ramp.txt", names)
    normal = measure.read_wrdata(folder / "normal.txt", names)
    ramp_diff = ramp["v(outp)"] - ramp["v(outn)"]
    normal_diff = normal["v(outp)"] - normal["v(outn)"]
    stop = ramp["time"][-1]
    final = measure.window_mean(ramp["time"], ramp_diff, stop - 50e-6, stop)
    reference = measure.window_mean(normal["time"], normal_diff, stop - 50e-6, stop)
    print(f"final_mv = {final * 1e3:.6g}")
    print(f"reference_mv = {reference * 1e3:.6g}")

    # a channel that never started also ends near 0 V, so check the level
    floor = FLOOR_MV_PER_FF * IMBALANCE_FF * 1e-3
    mismatch = abs(final - reference) / abs(reference) * 100 if reference else float("inf")
    if reference < floor or mismatch > MATCH_PCT:
        print(f"start-up failed: final {final * 1e3:.2f} mV, operating-point start "
              f"{reference * 1e3:.2f} mV, floor {floor * 1e3:.1f} mV", file=sys.stderr)
        print(f"settle_us = {NOT_STARTED_US:.6g}")
        return

    # settling of the carrier-period means to within 1 mV of the final value
    ends, means = period_means(ramp["time"], ramp_diff)
    print(f"settle_us = {measure.settle_time(ends, means, final, SETTLE_V) * 1e6:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv != ["startup"]:
        print("usage: python3 -m naicap.post startup", file=sys.stderr)
        return 2
    try:
        startup(folder)
    except measure.MeasureError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
