"""Start-up and overload figures on waveforms with known answers."""

import numpy as np
import pytest

from naicap import post
from naicap.measure import MeasureError

READING = 0.048
STEP = 0.1e-6
OVERLOAD_NAMES = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(ctlpa)", "v(ctlna)"]
POSITIVE = (202.5e-6, 302.5e-6)
NEGATIVE = (712.5e-6, 812.5e-6)


def write(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), 1.0, 0.0)


def overload_run(folder, deviations, common_drop=0.0, stop=1220e-6, drift=0.0):
    """Channel output around two shocks; deviations is (pos, neg), each a list of
    (seconds after the release, fraction of the reading) pieces."""
    time = np.arange(0, stop + STEP / 2, STEP)
    output = np.full_like(time, READING) + drift * time
    output += 0.5 * pulse(time, *POSITIVE) - 0.5 * pulse(time, *NEGATIVE)
    for (start, release), pieces, next_start in zip((POSITIVE, NEGATIVE), deviations, (NEGATIVE[0], stop + 1)):
        for offset, until, fraction in pieces:
            output += READING * fraction * pulse(time, release + offset, min(release + until, next_start))
    common = 0.75 - common_drop * pulse(time, POSITIVE[0], stop + 1)
    write(folder / "overload.txt", time, {
        "v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2,
        "v(inp)": common, "v(inn)": common,
        "v(ctlpa)": pulse(time, *POSITIVE), "v(ctlna)": pulse(time, *NEGATIVE),
    })


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_recovery_of_a_step_back_to_the_reading(tmp_path, capsys):
    # 5 % high for 87 us after each release: the period ending at 390 us is
    # the last one outside the band
    overload_run(tmp_path, ([(0, 87e-6, 0.05)], [(0, 87e-6, 0.05)]))
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["reference_mv"] == pytest.approx(48.0, rel=1e-4)
    assert values["recovery_pos_us"] == pytest.approx(87.5, abs=0.01)
    assert values["recovery_us"] == pytest.approx(87.5, abs=0.01)


@pytest.mark.parametrize("fraction", [-0.015, 0.015])
def test_recovery_counts_a_small_error_of_either_sign(tmp_path, capsys, fraction):
    # 1.5 % off until 450 us, then 0.5 %: only a 1 % band ends at 450 us
    overload_run(tmp_path, ([(0, 147.5e-6, fraction), (147.5e-6, 190e-6, fraction / 3)], []))
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["recovery_pos_us"] == pytest.approx(147.5, abs=0.01)
    assert values["recovery_neg_us"] < 10


@pytest.mark.parametrize("slow", ["pos", "neg"])
def test_recovery_is_the_worse_shock(tmp_path, capsys, slow):
    fast, late = [(0, 40e-6, 0.05)], [(0, 117.5e-6, 0.05)]
    overload_run(tmp_path, (late, fast) if slow == "pos" else (fast, late))
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["recovery_us"] == pytest.approx(117.5, abs=0.01)
    assert values[f"recovery_{slow}_us"] == pytest.approx(117.5, abs=0.01)


def test_output_that_stays_off_never_recovers(tmp_path, capsys):
    overload_run(tmp_path, ([], [(0, 1, 0.015)]))
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["recovery_neg_us"] == post.NOT_RECOVERED_US
    assert values["recovery_us"] == post.NOT_RECOVERED_US


def test_output_moving_at_the_end_of_its_window_has_not_recovered(tmp_path, capsys):
    # inside the 1 % band, but its last period moves by 0.38 mV
    overload_run(tmp_path, ([], [(397.5e-6, 1, 0.008)]))
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["recovery_pos_us"] < 10
    assert values["recovery_neg_us"] == post.NOT_RECOVERED_US


def test_reading_still_moving_before_the_shocks_fails(tmp_path, capsys):
    # 0.3 mV a period before the first shock
    overload_run(tmp_path, ([], []), drift=30.0)
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["recovery_us"] == post.NOT_RECOVERED_US
    assert values["cm_excursion_mv"] == post.NOT_MEASURED_MV


def test_run_without_room_after_the_last_shock_fails(tmp_path):
    overload_run(tmp_path, ([], []), stop=1100e-6)
    with pytest.raises(MeasureError):
        post.overload(tmp_path)


@pytest.mark.parametrize("drop", [0.02, -0.02])
def test_common_mode_excursion_of_either_sign(tmp_path, capsys, drop):
    overload_run(tmp_path, ([], []), common_drop=drop)
    post.overload(tmp_path)
    assert figures(capsys)["cm_excursion_mv"] == pytest.approx(20.0, rel=1e-3)


def test_dead_channel_fails_the_overload_bench(tmp_path, capsys):
    time = np.arange(0, 1220e-6, STEP)
    flat = np.full_like(time, 0.4)
    write(tmp_path / "overload.txt", time, {
        "v(outp)": flat, "v(outn)": flat, "v(inp)": flat, "v(inn)": flat,
        "v(ctlpa)": pulse(time, *POSITIVE), "v(ctlna)": pulse(time, *NEGATIVE),
    })
    post.overload(tmp_path)
    values = figures(capsys)
    assert values["recovery_us"] == post.NOT_RECOVERED_US
    assert values["cm_excursion_mv"] == post.NOT_MEASURED_MV


def test_missing_shock_control_fails(tmp_path):
    overload_run(tmp_path, ([], []))
    text = (tmp_path / "overload.txt").read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    column = header.index("v(ctlna)")
    for row in rows:
        row[column] = "0"
    (tmp_path / "overload.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        post.overload(tmp_path)


def test_garbled_or_missing_overload_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["overload"]) == 1
    (tmp_path / "overload.txt").write_text("time v(outp) v(outn)\n0 0.4 0.4\n")
    with pytest.raises(MeasureError):
        post.overload(tmp_path)
    overload_run(tmp_path, ([], []))
    text = (tmp_path / "overload.txt").read_text().replace("e-04", "x-04", 1)
    (tmp_path / "overload.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.overload(tmp_path)


def normal_run(folder, reading):
    time = np.arange(0, 400e-6 + STEP / 2, STEP)
    write(folder / "normal.txt", time, {"v(outp)": 0.4 + np.full_like(time, reading / 2),
                                        "v(outn)": 0.4 - np.full_like(time, reading / 2)})


def startup_runs(folder, reading, early_end, phase_start=100e-6, rst_fall=155e-6):
    time = np.arange(0, 600e-6 + STEP / 2, STEP)
    rising = reading * (1 - np.exp(-time / 50e-6))
    write(folder / "ramp.txt", time, {"v(outp)": 0.4 + rising / 2, "v(outn)": 0.4 - rising / 2})
    normal_run(folder, reading)
    value = np.where(time < 300e-6, 0.0, early_end)
    phi1 = np.where((time >= phase_start) & ((time - phase_start) % 10e-6 < 4e-6), 1.2, 0.0)
    write(folder / "early.txt", time, {"v(outp)": 0.4 + value / 2, "v(outn)": 0.4 - value / 2,
                                       "v(x1.rst)": np.where(time < rst_fall, 1.2, 0.0),
                                       "v(x1.phi1)": phi1})


def restart_runs(folder, reading, norst_end, displaced_end, start=0.49):
    normal_run(folder, reading)
    late = np.arange(0, 750e-6 + STEP / 2, STEP)
    for name, end in (("norst", norst_end), ("displaced", displaced_end)):
        value = np.where(late < 300e-6, 0.0, end)
        columns = {"v(outp)": 0.4 + value / 2, "v(outn)": 0.4 - value / 2}
        if name == "displaced":
            columns["v(inp)"] = np.where(late < 1e-6, start, 0.75)
            columns["v(inn)"] = columns["v(inp)"]
        write(folder / f"{name}.txt", late, columns)


def test_startup_settles_and_holds_rst_until_the_phases_run(tmp_path, capsys):
    startup_runs(tmp_path, READING, READING * 0.996)
    post.startup(tmp_path)
    values = figures(capsys)
    assert values["early_error_pct"] == pytest.approx(0.4, rel=1e-6)
    assert values["early_settle_us"] == pytest.approx(310.0, abs=0.2)
    assert values["early_phase_start_us"] == pytest.approx(100.0, abs=0.2)
    assert values["early_rst_release_us"] == pytest.approx(55.0, abs=0.2)
    assert values["settle_us"] < 1000


def test_rst_released_before_the_phases_reads_negative(tmp_path, capsys):
    startup_runs(tmp_path, READING, READING, rst_fall=60e-6)
    post.startup(tmp_path)
    assert figures(capsys)["early_rst_release_us"] == pytest.approx(-40.0, abs=0.2)


def test_restart_errors_against_the_reset_start(tmp_path, capsys):
    restart_runs(tmp_path, READING, READING * 1.004, READING * 0.992)
    post.restart(tmp_path)
    values = figures(capsys)
    assert values["norst_error_pct"] == pytest.approx(0.4, rel=1e-6)
    assert values["displaced_error_pct"] == pytest.approx(0.8, rel=1e-6)
    assert values["norst_settle_us"] == pytest.approx(310.0, abs=0.2)
    assert values["displaced_start_v"] == pytest.approx(0.49)


def test_startup_of_a_dead_channel_fails_every_figure(tmp_path, capsys):
    startup_runs(tmp_path, 0.0, 0.0)
    post.startup(tmp_path)
    values = figures(capsys)
    assert values["settle_us"] == post.NOT_STARTED_US
    assert values["early_error_pct"] == post.NOT_MEASURED_PCT
    restart_runs(tmp_path, 0.0, 0.0, 0.0)
    post.restart(tmp_path)
    values = figures(capsys)
    assert values["norst_error_pct"] == post.NOT_MEASURED_PCT
    assert values["displaced_error_pct"] == post.NOT_MEASURED_PCT


def test_displaced_run_that_did_not_start_displaced_fails(tmp_path, capsys):
    restart_runs(tmp_path, READING, READING, READING, start=0.75)
    post.restart(tmp_path)
    assert figures(capsys)["displaced_error_pct"] == post.NOT_MEASURED_PCT


def test_missing_startup_run_fails(tmp_path, monkeypatch):
    startup_runs(tmp_path, READING, READING)
    (tmp_path / "early.txt").unlink()
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
    restart_runs(tmp_path, READING, READING, READING)
    (tmp_path / "norst.txt").unlink()
    with pytest.raises(MeasureError):
        post.restart(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert post.main(["restart"]) == 1


def test_unknown_command_is_refused():
    assert post.main(["nothing"]) == 2


def ripple_runs(folder, carrier_shift=0.0, edge_shift=0.0, slow_amplitude=0.0):
    """Three ripple runs: a steady reading, then a shift or a 1 kHz sine from 300 us."""
    for name, stop in (("carrier", 600e-6), ("edges", 600e-6), ("slow", 1300e-6)):
        time = np.arange(0, stop + STEP / 2, STEP)
        output = np.full_like(time, READING)
        after = time > post.RIPPLE_START
        if name == "carrier":
            output[after] += carrier_shift
        elif name == "edges":
            output[after] += edge_shift
        else:
            output[after] += slow_amplitude * np.sin(2 * np.pi * 1e3 * (time[after] - post.RIPPLE_START))
        write(folder / f"{name}.txt", time, {
            "v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2, "v(vdd)": np.full_like(time, 1.2)})


@pytest.mark.parametrize("shifts", [(20e-6, -50e-6), (-50e-6, 20e-6)])
def test_ripple_shifts_referred_to_the_input(tmp_path, capsys, shifts):
    # 48 mV at 25 fF is 1.92 mV/fF, so 20 uV is 10.42 aF, 1.042 aF per mV of ripple
    ripple_runs(tmp_path, *shifts, slow_amplitude=96e-6)
    post.psrr(tmp_path)
    values = figures(capsys)
    assert values["carrier_af_per_mv"] == pytest.approx(shifts[0] / 1.92e-3 / 10 * 1e3, rel=1e-3)
    assert values["edges_af_per_mv"] == pytest.approx(shifts[1] / 1.92e-3 / 10 * 1e3, rel=1e-3)
    assert values["slow_amplitude_uv"] == pytest.approx(96.0, rel=5e-3)
    assert values["slow_af_per_mv"] == pytest.approx(5.0, rel=5e-3)


def test_ripple_run_still_moving_fails(tmp_path):
    ripple_runs(tmp_path)
    text = (tmp_path / "carrier.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        time = float(row[0])
        if time > 580e-6:
            drift = (time - 580e-6) * 30.0
            row[1] = f"{float(row[1]) + drift / 2:.12e}"
            row[2] = f"{float(row[2]) - drift / 2:.12e}"
    (tmp_path / "carrier.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)


def test_missing_ripple_run_fails(tmp_path):
    ripple_runs(tmp_path)
    (tmp_path / "slow.txt").unlink()
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)
