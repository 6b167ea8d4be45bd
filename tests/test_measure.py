import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# WAKE-UP

def wake_wave(tau=0.36e-6, ready_at=4.7e-6, bumps=()):
    """VOUT slews through its final value, rails, then settles with tau."""
    time = np.arange(0, 12e-6 + 1e-12, 5e-9)
    t_pwrup, t_rail, rail, final = 0.2e-6, 1.5e-6, 1.7, 0.85
    vout = np.where(time < t_pwrup, 0.0, np.minimum(rail, (time - t_pwrup) * 3.4e6))
    tail = final + (rail - final) * np.exp(-(time - t_rail) / tau)
    vout = np.where(time >= t_rail, tail, vout)
    for at, size in bumps:
        vout = vout + size * (np.abs(time - at) < 50e-9)
    step = lambda at: np.clip((time - at) / 2e-9, 0, 1)
    columns = {
        "time": time,
        "vout": vout,
        "vcm": np.full_like(time, 0.45),
        "ready": 1.8 * step(ready_at),
        "fastchg": 1.8 * step(t_pwrup) * (1 - step(0.955e-6)),
        "prechg": 1.8 * step(t_pwrup) * (1 - step(0.455e-6)),
        "pwrup": 1.8 * step(t_pwrup),
        "avdd": np.full_like(time, 1.8),
        "iph": 4e-6 * step(t_pwrup),
        "idd": np.where(time < t_pwrup, 1e-9, 100e-6),
    }
    expected = t_rail + tau * math.log((rail - final) / 4e-3) - t_pwrup
    return columns, expected


@pytest.mark.parametrize("tau", [0.36e-6, 0.72e-6])
def test_settle_is_last_exit_from_band(tau):
    columns, expected = wake_wave(tau)
    figures = measure.wake(columns)
    assert figures["t_settle_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    # the slew passes the final value near 0.45 us; a forward search stops there
    assert figures["t_settle_us"] > 2.5


def test_ready_time_and_reading():
    columns, _ = wake_wave(ready_at=4.7e-6)
    figures = measure.wake(columns)
    assert figures["t_ready_us"] == pytest.approx(4.501, abs=2e-3)
    vout_at_ready = np.interp(4.701e-6, columns["time"], columns["vout"])
    assert figures["zread_kohm"] == pytest.approx((vout_at_ready - 0.45) / 4e-6 / 1e3, rel=1e-3)


@pytest.mark.parametrize("bumps", [((6e-6, 5e-3), (8e-6, -7e-3)), ((6e-6, -7e-3), (8e-6, 5e-3))])
def test_error_after_ready_takes_the_worst_sample(bumps):
    columns, _ = wake_wave(bumps=bumps)
    figures = measure.wake(columns)
    assert figures["err_ready_mv"] == pytest.approx(7.0, abs=0.05)


def test_reading_error_follows_vcm_as_well():
    # VCM creeping up by 6 mV after READY leaves VOUT alone within its band,
    # but moves the difference that the ADC reads.
    columns, _ = wake_wave()
    time = columns["time"]
    columns["vcm"] = 0.45 - 6e-3 * np.exp(-np.clip(time - 4.7e-6, 0, None) / 0.5e-6)
    figures = measure.wake(columns)
    assert figures["err_ready_mv"] < 4
    assert figures["err_diff_mv"] == pytest.approx(6.0, abs=0.1)


def test_fastchg_fall_is_timed_from_pwrup():
    columns, _ = wake_wave()
    figures = measure.wake(columns)
    assert figures["t_fastchg_us"] == pytest.approx(0.755, abs=2e-3)
    columns["fastchg"] = 1.8 * np.clip((columns["time"] - 0.2e-6) / 2e-9, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.wake(columns)


def test_prechg_fall_is_timed_and_ordered():
    columns, _ = wake_wave()
    assert measure.wake(columns)["t_prechg_us"] == pytest.approx(0.255, abs=2e-3)
    step = lambda at: np.clip((columns["time"] - at) / 2e-9, 0, 1)
    columns["prechg"] = 1.8 * step(0.2e-6) * (1 - step(1.2e-6))
    with pytest.raises(measure.MeasureError, match="after FASTCHG"):
        measure.wake(columns)
    columns["prechg"] = 1.8 * step(0.2e-6)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.wake(columns)


@pytest.mark.parametrize("current, ready_at", [(100e-6, 4.7e-6), (50e-6, 1.9e-6)])
def test_energy_is_supply_charge_from_pwrup_to_ready(current, ready_at):
    columns, _ = wake_wave(ready_at=ready_at)
    time = columns["time"]
    columns["idd"] = np.where(time < 0.2e-6, 1e-9, current)
    expected = 1.8 * current * (ready_at + 1e-9 - 0.2e-6 - 1e-9) * 1e9
    assert measure.wake(columns)["energy_nj"] == pytest.approx(expected, rel=2e-3)


def test_energy_counts_only_the_wake_window():
    columns, _ = wake_wave(ready_at=1.9e-6)
    base = measure.wake(columns)["energy_nj"]
    time = columns["time"]
    columns["idd"] = columns["idd"] + 1e-3 * ((time > 0.05e-6) & (time < 0.15e-6)) + 1e-3 * (time > 2.5e-6)
    assert measure.wake(columns)["energy_nj"] == pytest.approx(base, rel=1e-6)
    columns["idd"] = columns["idd"] + 1e-3 * ((time > 1.0e-6) & (time < 1.1e-6))
    assert measure.wake(columns)["energy_nj"] == pytest.approx(base + 1.8 * 1e-3 * 0.1e-6 * 1e9, rel=0.02)


def test_ready_falling_edge_is_not_taken():
    columns, _ = wake_wave()
    columns["ready"] = 1.8 - columns["ready"]
    with pytest.raises(measure.MeasureError):
        measure.wake(columns)


def test_pwrup_that_never_rises_fails():
    columns, _ = wake_wave()
    columns["pwrup"] = 1.8 - columns["pwrup"]
    with pytest.raises(measure.MeasureError):
        measure.wake(columns)


def test_output_outside_band_at_end_reads_as_unsettled():
    columns, _ = wake_wave(tau=20e-6)
    figures = measure.wake(columns)
    assert figures["t_settle_us"] == pytest.approx(12 - 0.2025, abs=1e-3)


def test_wake_from_file_and_garbled_inputs(tmp_path, capsys):
    columns, expected = wake_wave()
    write_table(tmp_path / "wake.txt", columns)
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_settle_us"]) == pytest.approx(expected * 1e6, rel=2e-3)

    for name in ["wake_garbled.txt", "wake_missing_column.txt", "wake_short_row.txt"]:
        shutil.copy(os.path.join(CASES, name), tmp_path / "wake.txt")
        assert measure.main(["wake", "--dir", str(tmp_path)]) == 1
    os.remove(tmp_path / "wake.txt")
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 1


# LOOP GAIN

def two_pole_gain(frequency, gain):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 1e7)))


@pytest.mark.parametrize("gain", [1000.0, 2000.0])
def test_phase_margin_of_two_pole_loop(gain):
    frequency = np.logspace(2, 9, 561)
    figures = measure.phase_margin(frequency, two_pole_gain(frequency, gain))
    fine = np.logspace(5, 9, 400001)
    exact = two_pole_gain(fine, gain)
    crossing = np.argmax(np.abs(exact) < 1)
    assert figures["fc_mhz"] == pytest.approx(fine[crossing] / 1e6, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(exact[crossing])), abs=0.2)


def test_positive_feedback_fails():
    frequency = np.logspace(2, 9, 561)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole_gain(frequency, 1000.0))


def test_tian_probe_on_ideal_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the Tian probe case"
    deck = os.path.join(CASES, "loop_ideal.sp")
    run = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = measure.loop(measure.read_table(tmp_path / "loop.txt", ["frequency", "v_x", "v_y", "i_probe"]))

    frequency = np.logspace(6, 9, 300001)
    s = 2j * np.pi * frequency
    load = 1 / (1 / 10e3 + s * 1e-12)
    exact = 1e3 * load / (load + 100) / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 1e7)))
    crossing = np.argmax(np.abs(exact) < 1)
    assert figures["fc_mhz"] == pytest.approx(frequency[crossing] / 1e6, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(exact[crossing])), abs=0.3)
    assert figures["t0_db"] == pytest.approx(20 * math.log10(1e3 * 1e4 / 1.01e4), abs=0.01)


# LINEARITY

@pytest.mark.parametrize("bow", [1.0, 2.0])
def test_linearity_of_a_bowed_line(bow):
    current = np.linspace(0, 8e-6, 801)
    curvature = bow * 3e-3 / (2 * (4e-6) ** 2)
    vout = 0.45 + 1e5 * current + curvature * (current - 4e-6) ** 2
    figures = measure.linearity({"scale": current, "vout": vout})
    assert figures["inl_pct"] == pytest.approx(bow * 1e-3 / 0.8 * 100, rel=0.01)
    assert figures["zdc_kohm"] == pytest.approx(100, rel=1e-3)


def test_linearity_needs_the_whole_sweep():
    current = np.linspace(0, 4e-6, 401)
    with pytest.raises(measure.MeasureError):
        measure.linearity({"scale": current, "vout": 0.45 + 1e5 * current})


# AMBIENT MODE

def ambient_wave(offset, hold=None, t_ready=4.955e-6, end=5.6e-6):
    """One tb_amb run: VOUT - VCM settles to `offset`, AMB_SAMPLE falls at 3.205 us if `hold` is given."""
    time = np.arange(0, end + 1e-12, 5e-9)
    step = lambda at: np.clip((time - at) / 2e-9, 0, 1)
    vcm = np.full_like(time, 0.45)
    vout = vcm + offset * step(3.33e-6)
    columns = {
        "time": time,
        "v(VOUT)": vout,
        "v(VCM)": vcm,
        "v(READY)": 1.8 * step(t_ready),
        "v(PWRUP)": 1.8 * step(0.2e-6),
        "v(LED_ON)": 1.8 * step(3.33e-6 if hold is not None else 0.2e-6),
        "v(XDUT.AMB_SAMPLE)": 1.8 * step(0.2e-6) * (1 - step(3.205e-6)) if hold is not None else 0 * time,
        "v(AVDD)": np.full_like(time, 1.8),
        "i(VAVDD)": np.full_like(time, -100e-6),
    }
    if hold is not None:
        columns["v(VOUT)"] = columns["v(VOUT)"] + hold * (1 - step(3.33e-6))
    return columns


def ambient_folder(tmp_path, errors, hold=1e-3):
    reference = 0.3934
    write_table(tmp_path / "amb_reference.txt", ambient_wave(reference, t_ready=1.955e-6, end=4e-6))
    for name, error in errors.items():
        write_table(tmp_path / f"amb_{name}.txt", ambient_wave(reference + error, hold=hold))
    return tmp_path


def test_ambient_reads_every_level_against_the_reference(tmp_path):
    errors = {"0": -1e-3, "0.25u": 0.5e-3, "1u": 2e-3, "4u": -3e-3, "8u": 4.5e-3,
              "ramp": 1e-3, "late": 2.5e-3, "over": 50e-3}
    figures = measure.ambient(str(ambient_folder(tmp_path, errors)))
    assert figures["amb_read_mv"] == pytest.approx(4.5, abs=0.01)
    assert figures["amb_read_4u_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["amb_hold_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["amb_ready_us"] == pytest.approx(4.755, abs=0.002)
    assert figures["amb_ramp_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["amb_read_late_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["amb_over_excess_ua"] == pytest.approx(0.5, abs=0.01)
    assert figures["amb_idd_8u_ua"] == pytest.approx(100, abs=0.1)


def test_ambient_fails_without_a_level(tmp_path):
    errors = {"0": 0, "0.25u": 0, "1u": 0, "4u": 0, "ramp": 0, "late": 0, "over": 0}
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.ambient(str(ambient_folder(tmp_path, errors)))


def test_ambient_fails_when_the_mode_never_holds(tmp_path):
    errors = {"0": 0, "0.25u": 0, "1u": 0, "4u": 0, "8u": 0, "ramp": 0, "late": 0, "over": 0}
    folder = ambient_folder(tmp_path, errors)
    write_table(folder / "amb_1u.txt", ambient_wave(0.3934))
    with pytest.raises(measure.MeasureError, match="never falls at 1uA"):
        measure.ambient(str(folder))
