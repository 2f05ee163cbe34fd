"""Production gain and offset trim of the naicap channel."""

from dataclasses import dataclass, field

import numpy as np

TARGET_MV_PER_FF = 2.0
FIXED_UNITS = 55
GAIN_BITS = 5
OFS_BITS = 4
GAIN_MAX = 2**GAIN_BITS - 1
OFS_MAX = 2**OFS_BITS - 1
MID_GAIN = 15
STEP_FF = 20.0
PROBE_OFS = 8
GAIN_ROUNDS = 3


class TrimError(RuntimeError):
    """The channel gave readings from which no code can be chosen."""


@dataclass(frozen=True)
class Codes:
    """Trim codes as the channel's pins take them."""

    gain: int = MID_GAIN
    osign: int = 0
    ofs: int = 0

    def __post_init__(self):
        if not 0 <= self.gain <= GAIN_MAX:
            raise ValueError(f"gain code {self.gain} out of range")
        if self.osign not in (0, 1):
            raise ValueError(f"offset sign {self.osign} is not a bit")
        if not 0 <= self.ofs <= OFS_MAX:
            raise ValueError(f"offset code {self.ofs} out of range")

    def pins(self):
        """Pin levels, 0 or 1, keyed as the bench fixture names them."""
        levels = {"os": self.osign}
        for index, bit in enumerate(code_bits(self.gain, GAIN_BITS)):
            levels[f"g{GAIN_BITS - 1 - index}"] = bit
        for index, bit in enumerate(code_bits(self.ofs, OFS_BITS)):
            levels[f"o{OFS_BITS - 1 - index}"] = bit
        return levels

    @property
    def signed_offset(self):
        """Offset units added to C1 - C2: positive on INN, negative on INP."""
        return -self.ofs if self.osign else self.ofs


def code_bits(code, width):
    """Bits of a code, most significant first."""
    if not 0 <= code < 2**width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> (width - 1 - index)) & 1 for index in range(width)]


def codes_from_signed(gain, units):
    """Codes for a gain code and a signed offset, clamped to the array."""
    magnitude = int(round(abs(units)))
    clamped = magnitude > OFS_MAX
    magnitude = min(magnitude, OFS_MAX)
    osign = 1 if units < 0 and magnitude else 0
    return Codes(gain=gain, osign=osign, ofs=magnitude), clamped


def predict_gain(sensitivity, code, target=TARGET_MV_PER_FF):
    """Gain code that brings a measured sensitivity to target.

    Sensitivity goes as 1/Cf with Cf = (FIXED_UNITS + code) units.
    """
    if sensitivity <= 0:
        raise TrimError(f"sensitivity {sensitivity:.4g} mV/fF is not positive")
    return (FIXED_UNITS + code) * sensitivity / target - FIXED_UNITS


def round_half_up(value):
    return int(np.floor(value + 0.5))


def clamp_gain(code):
    return min(max(code, 0), GAIN_MAX)


def gain_candidates(predicted):
    """The rounded code and its nearer neighbour, clamped to the array."""
    nearest = round_half_up(predicted)
    other = nearest + 1 if predicted > nearest else nearest - 1
    clamped = not 0 <= predicted <= GAIN_MAX
    return sorted({clamp_gain(nearest), clamp_gain(other)}), clamped


def pick_closest(sensitivities, target=TARGET_MV_PER_FF):
    """The code whose measured sensitivity lies nearest the target."""
    if not sensitivities:
        raise TrimError("no candidate was measured")
    return min(sorted(sensitivities), key=lambda code: abs(sensitivities[code] - target))


def offset_units(zero_ff, lsb_ff):
    """Signed offset units that cancel an input-referred offset."""
    if not lsb_ff > 0:
        raise TrimError(f"offset step {lsb_ff:.4g} fF is not positive")
    return -zero_ff / lsb_ff


@dataclass
class TrimResult:
    codes: Codes
    sensitivity_mv_per_ff: float
    lsb_ff: float
    predicted_gain: float
    candidates: dict = field(default_factory=dict)
    gain_clamped: bool = False
    offset_clamped: bool = False

    @property
    def clamped(self):
        return self.gain_clamped or self.offset_clamped


def trim(channel, imbalance_ff=0.0, step_ff=STEP_FF):
    """Choose gain and offset codes from runs at zero and at a known step.

    channel.measure(requests) takes a list of (Codes, imbalance in fF) and
    returns the differential outputs in volts, at the trim conditions.
    """
    mid = Codes(gain=MID_GAIN)
    probe = Codes(gain=MID_GAIN, osign=0, ofs=PROBE_OFS)

    # measure at mid code: zero, step and offset probe
    zero, step, probed = _measure(channel, [
        (mid, imbalance_ff),
        (mid, imbalance_ff + step_ff),
        (probe, imbalance_ff),
    ])
    sensitivity = (step - zero) / step_ff * 1e3
    predicted = predict_gain(sensitivity, MID_GAIN)
    candidates, gain_clamped = gain_candidates(predicted)
    lsb_ff = (probed - zero) * 1e3 / sensitivity / PROBE_OFS
    units = offset_units(zero * 1e3 / sensitivity, lsb_ff)

    # measure the predicted code and its neighbour, then predict again
    # from the best code so far, because the gain bends with the code
    measured = {}
    residual = {}
    for _ in range(GAIN_ROUNDS):
        fresh = [code for code in candidates if code not in measured]
        if not fresh:
            break
        requests = []
        for code in fresh:
            codes, _ = codes_from_signed(code, units)
            requests += [(codes, imbalance_ff), (codes, imbalance_ff + step_ff)]
        readings = _measure(channel, requests)
        for index, code in enumerate(fresh):
            zero_k, step_k = readings[2 * index], readings[2 * index + 1]
            measured[code] = (step_k - zero_k) / step_ff * 1e3
            if measured[code] <= 0:
                raise TrimError(f"sensitivity {measured[code]:.4g} mV/fF at code {code}")
            residual[code] = zero_k * 1e3 / measured[code]
        best = pick_closest(measured)
        candidates = [clamp_gain(round_half_up(predict_gain(measured[best], best)))]
    gain = pick_closest(measured)

    # correct the offset code by what is left at the chosen gain
    applied = codes_from_signed(gain, units)[0].signed_offset
    final_units = applied + offset_units(residual[gain], lsb_ff)
    codes, offset_clamped = codes_from_signed(gain, final_units)
    return TrimResult(
        codes=codes,
        sensitivity_mv_per_ff=measured[gain],
        lsb_ff=lsb_ff,
        predicted_gain=predicted,
        candidates=measured,
        gain_clamped=gain_clamped,
        offset_clamped=offset_clamped,
    )


def offset_trim(channel, gain, lsb_ff, sensitivity_mv_per_ff, imbalance_ff):
    """Offset codes for another sensor imbalance at a chosen gain code."""
    (zero,) = _measure(channel, [(Codes(gain=gain), imbalance_ff)])
    units = offset_units(zero * 1e3 / sensitivity_mv_per_ff, lsb_ff)
    return codes_from_signed(gain, units)


def _measure(channel, requests):
    readings = list(channel.measure(requests))
    if len(readings) != len(requests):
        raise TrimError(f"{len(readings)} readings for {len(requests)} runs")
    for value in readings:
        if value is None or not np.isfinite(value):
            raise TrimError("a run gave no reading")
    return readings
