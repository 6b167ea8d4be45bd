import dataclasses
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import jpt_model  # noqa: E402
import pulses  # noqa: E402
import tb_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal_params(**changes):
    """An OTA far faster than the feedback network and a VCM that is there at once."""
    values = dict(rf=50e3, cf=3e-12, cin=1e-15, a0=1e5, gbw=30e6, f2=150e6, slew_up=1e12, slew_down=1e12,
                  vout_high=1.7, t_recover=0.0, t_bias=0.0, v_hold=0.0, q_wake=0.0, vcm=0.45, tau_fast=1e-10,
                  tau_string=1e-10, en_white=20e-9, f_flicker=0.0, en_vcm=0.0, temp=27.0)
    values.update(changes)
    return jpt_model.Params.from_dict(values)


# WAKE-UP

@pytest.mark.parametrize("cf", [3e-12, 6e-12])
def test_single_pole_settle_matches_closed_form(cf):
    params = ideal_params(cf=cf)
    expected = params.rf * cf * math.log(4e-6 * params.rf / 4e-3)
    assert jpt_model.t_settle(params, t_stop=3e-6) == pytest.approx(expected, rel=0.02)


def test_doubling_the_time_constant_doubles_the_settle_time():
    single = jpt_model.t_settle(ideal_params(cf=3e-12), t_stop=3e-6)
    double = jpt_model.t_settle(ideal_params(cf=6e-12), t_stop=3e-6)
    assert double / single == pytest.approx(2.0, rel=0.015)


def test_settle_is_searched_back_from_the_end():
    time = np.linspace(0, 4e-6, 4001)
    vout = np.where(time < 1e-6, 0.0, 0.85 + 0.9 * np.exp(-(time - 1e-6) / 0.2e-6))
    settled, final = jpt_model.settle(time, vout, 0.0)
    assert final == pytest.approx(0.85, abs=1e-4)
    assert settled == pytest.approx(1e-6 + 0.2e-6 * math.log(0.9 / 4e-3), rel=1e-3)


def test_output_starts_from_the_shared_charge_of_the_sampling_capacitor():
    params = ideal_params(t_bias=0.5e-6, v_hold=0.9, c_hold=2e-12, cin=15e-12)
    time, vout, vin = jpt_model.wake(params, 0.0, t_stop=0.3e-6)
    series = params.cf * params.cin / (params.cf + params.cin)
    index = np.searchsorted(time, 0.2e-6) + 1
    assert vout[index, 0] == pytest.approx(0.9 * 2e-12 / (2e-12 + series), rel=1e-3)
    assert vin[index, 0] == pytest.approx(vout[index, 0] * params.cf / (params.cf + params.cin), rel=1e-3)
    assert np.all(np.diff(vout[index:, 0]) < 0)


def test_input_pair_charge_kicks_the_output_by_q_over_cf():
    params = ideal_params(t_bias=0.3e-6, gbw=200e6, f2=1e9)
    charged = dataclasses.replace(params, q_wake=0.4e-12)
    time, plain, _ = jpt_model.wake(params, 0.0, t_stop=0.85e-6)
    _, kicked, _ = jpt_model.wake(charged, 0.0, t_stop=0.85e-6)
    t_alive = 0.2e-6 + params.t_bias
    later = t_alive + 0.3e-6
    index = np.searchsorted(time, later)
    expected = -0.4e-12 / params.cf * math.exp(-(time[index] - t_alive) / (params.rf * params.cf))
    assert kicked[index, 0] - plain[index, 0] == pytest.approx(expected, rel=0.01)
    before = time < t_alive
    assert np.array_equal(kicked[before, 0], plain[before, 0])


# SMALL SIGNAL

def test_transimpedance_and_bandwidth_of_a_fast_ota():
    params = ideal_params(rf=100e3, cf=3e-12, cin=15e-12, a0=1e7, gbw=50e9, f2=500e9)
    assert abs(jpt_model.transimpedance(params, 1e3)) == pytest.approx(100e3, rel=1e-3)
    assert jpt_model.bandwidth(params) == pytest.approx(1 / (2 * math.pi * 100e3 * 3e-12), rel=0.01)


def test_input_noise_at_10_khz():
    params = ideal_params(rf=100e3, cf=3e-12, cin=15e-12, en_white=30e-9, en_vcm=20e-9, temp=85.0)
    resistor = 4 * jpt_model.BOLTZMANN * (85 + 273.15) / 100e3
    around = abs(1 / 100e3 + 1 / 100e6 + 2j * math.pi * 1e4 * 18e-12)
    expected = math.sqrt(resistor + (30e-9 ** 2 + 20e-9 ** 2) * around ** 2)
    assert jpt_model.input_noise(params, 1e4) == pytest.approx(expected, rel=1e-6)


def test_sequencer_times():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    assert params.t_fastchg == pytest.approx(1.13e-6)
    assert params.t_ready == pytest.approx(4.63e-6)


# PULSE TRAIN

@pytest.mark.parametrize("values, index", [([0.5, -3.0, 2.0], 1), ([2.0, -3.0, 0.5], 1), ([-3.0, 0.5, 2.0], 0)])
def test_worst_is_the_largest_magnitude(values, index):
    assert pulses.worst(values) == (index, -3.0)


@pytest.mark.parametrize("order", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_lowest_snr_is_the_weakest_pulse(order):
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    played = pulses.play(params, np.array(order), period=10e-3, width=5e-6)
    figures = pulses.summary(played)
    weakest = order.index(2e-6)
    assert figures["snr_min_pulse"] == weakest
    assert figures["snr_min_db"] == pytest.approx(played["snr_db"][weakest])
    assert figures["snr_max_db"] - figures["snr_min_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_reading_after_ready_is_settled():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    played = pulses.play(params, np.array([4e-6]), period=10e-3, width=5e-6)
    assert abs(played["settle_error"][0]) < 4e-3


def test_led_off_before_ready_fails():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    with pytest.raises(jpt_model.ModelError):
        pulses.play(params, np.array([4e-6]), period=10e-3, width=3e-6)


def test_pulse_command(capsys):
    assert pulses.main([os.path.join(CASES, "model_params_tt.json"), "--pulses", "3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(float(printed["pulses"])) == 3
    assert pulses.main([os.path.join(CASES, "model_params_garbled.json"), "--pulses", "3"]) == 1


# PARAMETER INPUT

def test_valid_parameters_load():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    assert params.rf == pytest.approx(98.36e3)


@pytest.mark.parametrize("name", ["model_params_missing.json", "model_params_garbled.json",
                                  "model_params_nan.json", "model_params_text.json", "no_such_file.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(jpt_model.ModelError):
        jpt_model.load(os.path.join(CASES, name))


def test_unknown_and_impossible_parameters_fail():
    with open(os.path.join(CASES, "model_params_tt.json")) as handle:
        values = json.load(handle)
    with pytest.raises(jpt_model.ModelError):
        jpt_model.Params.from_dict(dict(values, gain_db=80))
    with pytest.raises(jpt_model.ModelError):
        jpt_model.Params.from_dict(dict(values, rf=-98e3))
    with pytest.raises(jpt_model.ModelError):
        jpt_model.Params.from_dict(dict(values, vcm=1.9))


# EXTRACTION

def test_printed_values_are_parsed_and_nan_fails():
    with open(os.path.join(CASES, "model_ngspice_log.txt")) as handle:
        text = handle.read()
    values = tb_model.parse_values(text, ["rf_ohm", "cf_farad"])
    assert values == {"rf_ohm": pytest.approx(98356.29), "cf_farad": pytest.approx(3.079935e-12)}
    with pytest.raises(tb_model.BenchError):
        tb_model.parse_values(text, ["c_hold_farad"])
    with pytest.raises(tb_model.BenchError):
        tb_model.parse_values(text, ["vout_high_v"])


@pytest.mark.parametrize("a0, gbw, f2", [(8000.0, 8e6, 20e6), (4000.0, 16e6, 40e6)])
def test_open_loop_extraction_of_a_two_pole_ota(a0, gbw, f2):
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    gain = a0 / ((1 + s * a0 / (2 * np.pi * gbw)) * (1 + s / (2 * np.pi * f2)))
    drive = 1j * 2 * np.pi * frequency * 0.5e-12
    found = tb_model.open_loop({"frequency": frequency, "gain": gain, "drive": drive}, cf=3e-12)
    assert found["a0"] == pytest.approx(a0, rel=1e-3)
    assert found["gbw"] == pytest.approx(gbw, rel=0.01)
    assert found["f2"] == pytest.approx(f2, rel=0.03)
    assert found["c_ota"] == pytest.approx(0.5e-12, rel=1e-3)


@pytest.mark.parametrize("slew", [2e6, 4e6])
def test_slew_and_bias_delay_of_a_ramp(slew):
    time = np.arange(0, 4e-6, 1e-9)
    start = tb_model.T_PWRUP + 0.3e-6
    vout = np.clip((time - start) * slew, 0, 1.6)
    t_bias = tb_model.bias_delay({"time": time, "vout": vout}, slew)
    assert t_bias == pytest.approx(0.3e-6, abs=2e-9)
    rate, leave = tb_model.edge(time, vout, 0.0, 0.0, 1.6, rising=True)
    assert rate == pytest.approx(slew, rel=1e-3)
    assert leave == pytest.approx(start + 0.16 / slew, abs=2e-9)


def test_input_charge_is_the_follower_charge_with_c_ota_at_vcm_added():
    time = np.arange(0, 4e-6, 1e-9)
    current = np.where((time > 0.5e-6) & (time < 0.6e-6), 3e-6, 0.0)
    vcm = np.full_like(time, 0.45)
    found = tb_model.wake_charge({"time": time, "vin_current": current, "vcm_charge": vcm}, c_ota=0.3e-12)
    assert found == pytest.approx(0.3e-12 + 0.3e-12 * 0.45, rel=0.01)
    drifting = current + 1e-7
    with pytest.raises(tb_model.BenchError):
        tb_model.wake_charge({"time": time, "vin_current": drifting, "vcm_charge": vcm}, c_ota=0.3e-12)


def test_sampling_switch_is_driven_as_the_wake_bench_drives_it():
    bench = tb_model.repository_text("benches/tb_wake.sp")
    drive = tb_model.sample_drive(bench)
    sources = [line for line in drive.splitlines() if line.startswith("V")]
    assert sorted(line.split()[1] for line in sources) == ["SAMPLE", "SAMPLE_N"]
    assert all(line in bench.splitlines() for line in drive.splitlines())
    assert "XADC_BENCH 0 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC" in tb_model.passive_deck()
    without = "\n".join(line for line in bench.splitlines() if not line.startswith("VSAMPLE_N"))
    with pytest.raises(tb_model.BenchError):
        tb_model.sample_drive(without)


def test_falling_edge_is_not_read_as_rising():
    time = np.arange(0, 2e-6, 1e-9)
    vout = np.clip(1.6 - (time - 0.5e-6) * 4e6, 0, 1.6)
    with pytest.raises(tb_model.BenchError):
        tb_model.crossing(time, vout, 0.8, 0.0, rising=True)
    assert tb_model.crossing(time, vout, 0.8, 0.0, rising=False) == pytest.approx(0.7e-6, abs=1e-9)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert tb_model.main() == 1
    assert capsys.readouterr().out == ""
