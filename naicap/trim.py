"""Production gain and offset trim of the naicap channel."""

from dataclasses import dataclass, field

import numpy as np

TARGET_MV_PER_FF = 2.0
FIXED_UNITS = 49
GAIN_BITS = 5
OFS_BITS = 4
GAIN_MAX = 2**GAIN_BITS - 1
OFS_MAX = 2**OFS_BITS - 1
MID_GAIN = 15
STEP_FF = 20.0
NOMINAL_LSB_FF = 2.3
MIN_PROBE = 4
PROBE_UNITS = 8
GAIN_ROUNDS = 3
TIE = 0.02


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


def pick_closest(sensitivities, target=TARGET_MV_PER_FF):
    """The code whose measured sensitivity lies nearest the target."""
    if not sensitivities:
        raise TrimError("no candidate was measured")
    return min(sorted(sensitivities), key=lambda code: abs(sensitivities[code] - target))


def next_candidate(measured, best):
    """The code to measure next, or None when the best is known.

    The code predicted from the best one is measured if it is new; when
    that prediction lies within TIE of half-way to a neighbour, the
    neighbour is measured too, since the gain may bend with the code.
    """
    predicted = predict_gain(measured[best], best)
    following = clamp_gain(round_half_up(predicted))
    if following not in measured:
        return following
    neighbour = clamp_gain(best + (1 if predicted > best else -1))
    if abs(predicted - best) >= 0.5 - TIE and neighbour not in measured:
        return neighbour
    return None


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
    mid_sensitivity_mv_per_ff: float = 0.0
    mid_offsets_ff: tuple = ()
    candidates: dict = field(default_factory=dict)
    gain_clamped: bool = False
    offset_clamped: bool = False

    @property
    def clamped(self):
        return self.gain_clamped or self.offset_clamped


def probe_units(offset_ff):
    """Offset units for the first run at a candidate gain.

    They aim at the nominal LSB, pushed to at least MIN_PROBE units so
    that the run also measures the real LSB; the final code comes from
    that measurement, never from the nominal value.
    """
    units = -offset_ff / NOMINAL_LSB_FF
    if abs(units) < MIN_PROBE:
        units += PROBE_UNITS if units >= 0 else -PROBE_UNITS
    return units


def trim(channel, imbalance_ff=0.0, step_ff=STEP_FF, mid_step_ff=None, mid_ratio=1.0):
    """Choose gain and offset codes from runs at zero and at a known step.

    channel.measure(requests) takes a list of (Codes, imbalance in fF) and
    returns the differential outputs in volts, at the trim conditions.
    The first two runs are at mid code, at zero and at mid_step_ff; the
    others at step_ff. Where the mid-code step is another one, mid_ratio
    is the expected ratio of the sensitivity over step_ff to that over
    mid_step_ff: it only aims the first code to measure, and every code
    is then chosen from measured sensitivities.
    """
    mid_step_ff = step_ff if mid_step_ff is None else mid_step_ff
    mid = Codes(gain=MID_GAIN)

    # measure at mid code: zero and step
    zero, stepped = _measure(channel, [(mid, imbalance_ff), (mid, imbalance_ff + mid_step_ff)])
    mid_sensitivity = _sensitivity(zero, stepped, mid_step_ff, MID_GAIN)
    mid_offset = zero * 1e3 / mid_sensitivity
    predicted = predict_gain(mid_sensitivity * mid_ratio, MID_GAIN)
    gain_clamped = not 0 <= predicted <= GAIN_MAX
    codes, _ = codes_from_signed(clamp_gain(round_half_up(predicted)), probe_units(mid_offset))

    # measure the predicted code with an offset probe, then predict again
    # from the best code so far, because the gain bends with the code
    measured = {}
    residual = {}
    lsb_ff = None
    units = None
    for _ in range(GAIN_ROUNDS):
        zero_k, step_k = _measure(channel, [(codes, imbalance_ff), (codes, imbalance_ff + step_ff)])
        measured[codes.gain] = _sensitivity(zero_k, step_k, step_ff, codes.gain)
        offset_k = zero_k * 1e3 / measured[codes.gain]
        residual[codes.gain] = (codes.signed_offset, offset_k)
        if lsb_ff is None:
            lsb_ff = (offset_k - mid_offset) / codes.signed_offset
            units = codes.signed_offset + offset_units(offset_k, lsb_ff)
        best = pick_closest(measured)
        following = next_candidate(measured, best)
        if following is None:
            break
        codes, _ = codes_from_signed(following, units)
    gain = pick_closest(measured)

    # correct the offset code by what is left at the chosen gain
    applied, offset = residual[gain]
    codes, offset_clamped = codes_from_signed(gain, applied + offset_units(offset, lsb_ff))
    return TrimResult(
        codes=codes,
        sensitivity_mv_per_ff=measured[gain],
        lsb_ff=lsb_ff,
        predicted_gain=predicted,
        mid_sensitivity_mv_per_ff=mid_sensitivity,
        mid_offsets_ff=(mid_offset, stepped * 1e3 / mid_sensitivity),
        candidates=measured,
        gain_clamped=gain_clamped,
        offset_clamped=offset_clamped,
    )


def _sensitivity(zero, stepped, step_ff, code):
    sensitivity = (stepped - zero) / step_ff * 1e3
    if sensitivity <= 0:
        raise TrimError(f"sensitivity {sensitivity:.4g} mV/fF at code {code}")
    return sensitivity


def _measure(channel, requests):
    readings = list(channel.measure(requests))
    if len(readings) != len(requests):
        raise TrimError(f"{len(readings)} readings for {len(requests)} runs")
    for value in readings:
        if value is None or not np.isfinite(value):
            raise TrimError("a run gave no reading")
    return readings
