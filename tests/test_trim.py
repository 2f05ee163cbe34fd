"""Trim tests on synthetic channels with known answers."""

import math

import pytest

from naicap import trim
from naicap.trim import Codes, TrimError


# 2 mV/fF at mid code
MID_K_MV = trim.TARGET_MV_PER_FF * (trim.FIXED_UNITS + trim.MID_GAIN)


class SyntheticChannel:
    """A channel whose output follows Cf = (FIXED_UNITS + GAIN) units and reads its pins."""

    def __init__(self, scale=1.0, offset_ff=0.0, lsb_ff=2.3, bend=0.0, lsb_inp_ff=None):
        self.k_mv = scale * MID_K_MV
        self.offset_ff = offset_ff
        self.lsb_ff = lsb_ff
        self.lsb_inp_ff = lsb_ff if lsb_inp_ff is None else lsb_inp_ff
        self.bend = bend
        self.runs = 0

    def sensitivity(self, gain):
        return self.k_mv / (trim.FIXED_UNITS + gain) * (1 + self.bend * (gain - 15) ** 2)

    def measure(self, requests):
        readings = []
        for codes, imbalance in requests:
            self.runs += 1
            pins = codes.pins()
            gain = sum(pins[f"g{bit}"] << bit for bit in range(trim.GAIN_BITS))
            ofs = sum(pins[f"o{bit}"] << bit for bit in range(trim.OFS_BITS))
            added = -ofs * self.lsb_inp_ff if pins["os"] else ofs * self.lsb_ff
            readings.append(self.sensitivity(gain) * (imbalance + self.offset_ff + added) * 1e-3)
        return readings


def full_search(channel):
    return min(range(trim.GAIN_MAX + 1), key=lambda code: abs(channel.sensitivity(code) - 2.0))


def test_code_bits_msb_first():
    assert trim.code_bits(1, 5) == [0, 0, 0, 0, 1]
    assert trim.code_bits(22, 5) == [1, 0, 1, 1, 0]
    pins = Codes(gain=16, osign=1, ofs=3).pins()
    assert (pins["g4"], pins["g0"], pins["o1"], pins["o0"], pins["o3"], pins["os"]) == (1, 0, 1, 1, 0, 1)


@pytest.mark.parametrize("scale", [0.893, 0.936, 1.0, 1.054, 1.114, 1.179])
def test_gain_pick_matches_full_search(scale):
    channel = SyntheticChannel(scale=scale)
    result = trim.trim(channel, imbalance_ff=30.0)
    print(f"scale={scale} code={result.codes.gain} search={full_search(channel)}")
    assert result.codes.gain == full_search(channel)
    assert result.sensitivity_mv_per_ff == pytest.approx(channel.sensitivity(result.codes.gain))
    assert channel.runs <= 6


@pytest.mark.parametrize("bend", [-4e-4, 3e-4])
@pytest.mark.parametrize("scale", [0.914, 0.9921875, 0.993, 1.086])
def test_bending_gain_pick_matches_full_search(scale, bend):
    channel = SyntheticChannel(scale=scale, bend=bend)
    result = trim.trim(channel)
    assert result.codes.gain == full_search(channel)


@pytest.mark.parametrize("mid_ratio", [0.99, 1.01])
@pytest.mark.parametrize("scale", [0.936, 1.0, 1.114])
def test_mid_ratio_only_aims_the_first_code(scale, mid_ratio):
    channel = SyntheticChannel(scale=scale)
    result = trim.trim(channel, imbalance_ff=30.0, mid_step_ff=-60.0, mid_ratio=mid_ratio)
    assert result.codes.gain == full_search(channel)
    assert result.sensitivity_mv_per_ff == pytest.approx(channel.sensitivity(result.codes.gain))
    assert channel.runs <= 6


def test_sensitivity_is_measured_from_the_step():
    channel = SyntheticChannel(scale=1.0)
    result = trim.trim(channel)
    assert result.predicted_gain == pytest.approx(15.0, abs=1e-9)
    assert result.codes.gain == 15
    assert result.sensitivity_mv_per_ff == pytest.approx(2.0)


@pytest.mark.parametrize("offset_ff", [-29.0, -7.3, -1.0, 0.4, 6.0, 31.0])
def test_offset_trim_leaves_half_an_lsb(offset_ff):
    channel = SyntheticChannel(scale=1.0, offset_ff=offset_ff, lsb_ff=2.2)
    result = trim.trim(channel)
    residual = offset_ff + result.codes.signed_offset * 2.2
    assert abs(residual) <= 1.1 + 1e-9
    assert result.lsb_ff == pytest.approx(2.2)
    assert result.codes.osign == (1 if offset_ff > 1.1 else 0)
    assert not result.clamped


def test_offset_lsb_is_measured_not_nominal():
    channel = SyntheticChannel(scale=1.0, offset_ff=-20.0, lsb_ff=2.07)
    result = trim.trim(channel)
    assert result.lsb_ff == pytest.approx(2.07)
    assert result.codes.ofs == 10


@pytest.mark.parametrize("units,osign", [(15.6, 0), (-15.6, 1)])
def test_offset_clamps_at_fifteen(units, osign):
    codes, clamped = trim.codes_from_signed(15, units)
    assert (codes.ofs, codes.osign, clamped) == (15, osign, True)


def test_offset_inside_range_is_not_clamped():
    codes, clamped = trim.codes_from_signed(15, -14.6)
    assert (codes.ofs, codes.osign, clamped) == (15, 1, False)


def test_offset_beyond_array_is_reported():
    channel = SyntheticChannel(scale=1.0, offset_ff=40.0, lsb_ff=2.3)
    result = trim.trim(channel)
    assert result.codes.ofs == 15 and result.codes.osign == 1
    assert result.offset_clamped


def test_gain_beyond_array_is_clamped_and_reported():
    channel = SyntheticChannel(scale=0.714)
    result = trim.trim(channel)
    assert result.codes.gain == 0
    assert result.gain_clamped


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_closest_in_both_orders(order):
    values = [(14, 2.03), (15, 1.985)]
    picked = trim.pick_closest(dict(values[i] for i in order))
    assert picked == 15


def test_mid_step_gives_the_other_die():
    channel = SyntheticChannel(scale=1.0, offset_ff=1.5, lsb_ff=2.2)
    result = trim.trim(channel, imbalance_ff=30.0, mid_step_ff=-60.0)
    assert result.mid_sensitivity_mv_per_ff == pytest.approx(2.0)
    assert result.mid_offsets_ff == pytest.approx((31.5, -28.5))
    units = trim.offset_units(result.mid_offsets_ff[1], result.lsb_ff)
    codes, clamped = trim.codes_from_signed(result.codes.gain, units)
    assert (codes.osign, codes.ofs, clamped) == (0, 13, False)


@pytest.mark.parametrize("offset_ff", [0.0, 3.0, -3.0])
def test_small_offset_still_measures_the_lsb(offset_ff):
    channel = SyntheticChannel(scale=1.0, offset_ff=offset_ff, lsb_ff=2.45)
    result = trim.trim(channel)
    assert result.lsb_ff == pytest.approx(2.45)
    assert abs(offset_ff + result.codes.signed_offset * 2.45) <= 1.225 + 1e-9


class BrokenChannel:
    def __init__(self, readings):
        self.readings = readings

    def measure(self, requests):
        return self.readings[: len(requests)]


@pytest.mark.parametrize("readings", [
    [0.0, math.nan, 0.01],
    [0.0, None, 0.01],
    [0.0, 0.04],
])
def test_missing_or_garbled_readings_fail(readings):
    with pytest.raises(TrimError):
        trim.trim(BrokenChannel(readings))


def test_flat_or_inverted_channel_fails():
    with pytest.raises(TrimError):
        trim.trim(BrokenChannel([0.01, 0.01, 0.02]))
    with pytest.raises(TrimError):
        trim.trim(BrokenChannel([0.02, 0.01, 0.03]))


def test_codes_out_of_range_are_refused():
    with pytest.raises(ValueError):
        Codes(gain=32)
    with pytest.raises(ValueError):
        Codes(ofs=16)
    with pytest.raises(ValueError):
        Codes(osign=2)
