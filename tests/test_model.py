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
    """An OTA far faster than the feedback network, a VCM that is there at once and no precharge."""
    values = dict(rf=50e3, cf=3e-12, cin=1e-15, a0=1e5, gbw=30e6, f2=150e6, slew_up=1e12, slew_down=1e12,
                  vout_high=1.7, t_recover=0.0, t_bias=0.0, t_start=0.0, v_start=0.0, v_hold=0.0, q_wake=0.0,
                  t_charge=0.0, charge_span=0.0, q_release_vin=0.0, q_release_vcm=0.0, vcm=0.45, v_fast=0.45,
                  r_fast=1.0, r_switch=1.0, r_precharge=1e15, r_string=1.0, c_vcm=1e-12, en_white=20e-9,
                  f_flicker=0.0, en_vcm=0.0, temp=27.0)
    values.update(changes)
    return jpt_model.Params.from_dict(values)


def precharge_params(**changes):
    """As ideal_params, with VIN held to a stiff FAST_MID through the precharge switch for 5.1 us."""
    values = dict(r_precharge=1e3, fast_cycles=40, ready_cycles=60)
    values.update(changes)
    return ideal_params(**values)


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
    time, vout, vin, _ = jpt_model.wake(params, 0.0, t_stop=0.3e-6)
    series = params.cf * params.cin / (params.cf + params.cin)
    index = np.searchsorted(time, 0.2e-6) + 1
    assert vout[index, 0] == pytest.approx(0.9 * 2e-12 / (2e-12 + series), rel=1e-3)
    assert vin[index, 0] == pytest.approx(vout[index, 0] * params.cf / (params.cf + params.cin), rel=1e-3)
    assert np.all(np.diff(vout[index:, 0]) < 0)


def test_input_pair_charge_kicks_the_output_by_q_over_cf():
    params = ideal_params(t_bias=0.3e-6, t_charge=0.3e-6, gbw=200e6, f2=1e9)
    charged = dataclasses.replace(params, q_wake=0.4e-12)
    time, plain, _, _ = jpt_model.wake(params, 0.0, t_stop=0.85e-6)
    _, kicked, _, _ = jpt_model.wake(charged, 0.0, t_stop=0.85e-6)
    t_alive = 0.2e-6 + params.t_bias
    later = t_alive + 0.3e-6
    index = np.searchsorted(time, later)
    expected = -0.4e-12 / params.cf * math.exp(-(time[index] - t_alive) / (params.rf * params.cf))
    assert kicked[index, 0] - plain[index, 0] == pytest.approx(expected, rel=0.01)
    before = time < t_alive
    assert np.array_equal(kicked[before, 0], plain[before, 0])


@pytest.mark.parametrize("span", [0.0, 50e-9])
def test_gate_charge_arrives_whole_over_its_span(span):
    params = ideal_params(t_bias=2e-6, t_charge=0.1e-6, charge_span=span, q_wake=0.4e-12, cin=15e-12, rf=1e12)
    time, vout, vin, _ = jpt_model.wake(params, 0.0, t_stop=0.5e-6)
    inverse = np.linalg.inv([[params.c_hold + params.cf, -params.cf], [-params.cf, params.cin + params.cf]])
    before, after = np.searchsorted(time, [0.295e-6, 0.305e-6 + span])
    assert vin[before, 0] == pytest.approx(0.0, abs=1e-9)
    assert vin[after, 0] == pytest.approx(inverse[1, 1] * 0.4e-12, rel=1e-3)
    assert vout[after, 0] == pytest.approx(inverse[0, 1] * 0.4e-12, rel=1e-3)


# PRECHARGE

def test_precharge_takes_the_sleeping_input_to_fast_mid():
    params = precharge_params(t_bias=5e-6, cin=15e-12, r_precharge=3e3, rf=1e12)
    time, vout, vin, vcm = jpt_model.wake(params, 0.0, t_stop=0.8e-6)
    c_in = params.cin + params.cf * params.c_hold / (params.cf + params.c_hold)
    tau = params.r_precharge * c_in
    later = np.searchsorted(time, 0.2e-6 + tau)
    assert vin[later, 0] == pytest.approx(0.45 * (1 - math.exp(-(time[later] - 0.2e-6) / tau)), rel=0.02)
    assert vout[later, 0] / vin[later, 0] == pytest.approx(params.cf / (params.cf + params.c_hold), rel=0.02)
    assert vcm[later, 0] == pytest.approx(0.45, abs=1e-4)


@pytest.mark.parametrize("r_precharge", [1e3, 2e3])
def test_pinned_input_slows_the_loop_to_its_closed_form(r_precharge):
    params = precharge_params(r_precharge=r_precharge, a0=1e7)
    time, vout, _, _ = jpt_model.wake(params, 4e-6, t_stop=5e-6)
    final = 0.45 + (4e-6 + 0.45 / params.rsh) * params.rf
    window = (time > 1e-6) & (time < 2.5e-6)
    slope = np.polyfit(time[window], np.log(final - vout[window, 0]), 1)[0]
    unity = 2 * math.pi * params.gbw
    expected = params.rf / (unity * r_precharge) + 1 / unity + params.rf * params.cf
    assert -1 / slope == pytest.approx(expected, rel=0.03)


def test_precharge_load_pulls_vcm_and_the_string_restores_it():
    params = precharge_params(t_bias=20e-6, cin=15e-12, rf=1e12, r_fast=4e3, r_switch=3e3, r_precharge=3e3,
                              r_string=30e3, c_vcm=12e-12, fast_cycles=16, ready_cycles=36)
    time, _, vin, vcm = jpt_model.wake(params, 2e-6, t_stop=3.5e-6)

    # FAST_MID and VCM with the photocurrent drawn through the precharge switch
    a, b, p, s = params.r_fast, params.r_switch, params.r_precharge, params.r_string
    matrix = [[1 / a + 1 / b, -1 / b], [-1 / b, 1 / b + 1 / s]]
    mid, held = np.linalg.solve(matrix, [0.45 / a - 2e-6, 0.45 / s])
    release = 0.2e-6 + params.t_fastchg
    before = np.searchsorted(time, release) - 1
    assert vcm[before, 0] == pytest.approx(held, abs=0.1e-3)
    assert vin[before, 0] == pytest.approx(mid - 2e-6 * p, abs=0.5e-3)

    later = np.searchsorted(time, release + 0.5e-6)
    expected = 0.45 + (vcm[before + 1, 0] - 0.45) * math.exp(-(time[later] - time[before + 1]) / (s * params.c_vcm))
    assert vcm[later, 0] == pytest.approx(expected, abs=20e-6)


def test_switch_charge_at_release_steps_vcm_and_kicks_vout():
    params = precharge_params(gbw=200e6, f2=1e9, r_string=30e3, c_vcm=12e-12, fast_cycles=8, ready_cycles=36)
    charged = dataclasses.replace(params, q_release_vin=-8e-15, q_release_vcm=-6e-15)
    time, plain, _, vcm = jpt_model.wake(params, 0.0, t_stop=2e-6)
    _, kicked, _, stepped = jpt_model.wake(charged, 0.0, t_stop=2e-6)
    release = 0.2e-6 + params.t_fastchg
    after = np.searchsorted(time, release) + 1
    assert stepped[after, 0] - vcm[after, 0] == pytest.approx(-6e-15 / 12e-12, rel=0.01)
    later = np.searchsorted(time, release + 0.3e-6)
    shift = stepped[later, 0] - vcm[later, 0]
    expected = 8e-15 / params.cf * math.exp(-(time[later] - release) / (params.rf * params.cf))
    assert kicked[later, 0] - plain[later, 0] - shift == pytest.approx(expected, rel=0.05)


def test_waking_ota_lands_at_its_start_level_and_then_follows():
    params = precharge_params(t_bias=0.4e-6, t_start=0.6e-6, v_start=0.7, cin=15e-12, r_precharge=3e3)
    time, vout, _, _ = jpt_model.wake(params, 0.0, t_stop=1.5e-6)
    landed = np.searchsorted(time, 0.2e-6 + 0.59e-6)
    assert vout[landed, 0] == pytest.approx(0.7, abs=1e-3)
    assert vout[-1, 0] < 0.6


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


@pytest.mark.parametrize("fast_cycles, t_fastchg", [(8, 1.13e-6), (5, 0.755e-6)])
def test_sequencer_times(fast_cycles, t_fastchg):
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    params = dataclasses.replace(params, fast_cycles=fast_cycles, ready_cycles=36)
    assert params.t_fastchg == pytest.approx(t_fastchg)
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
    current = np.where((time > 0.5e-6) & (time < 0.6e-6), 3e-6, 0.0) - np.where(time < 0.3e-6, 0.2e-6, 0.0)
    vcm = np.full_like(time, 0.45)
    found = tb_model.wake_charge({"time": time, "vin_current": current, "vcm_charge": vcm}, c_ota=0.3e-12)
    assert found["q_wake"] == pytest.approx(0.24e-12 + 0.3e-12 * 0.45, rel=0.01)
    assert found["t_charge"] == pytest.approx(0.5e-6 - tb_model.T_PWRUP, abs=3e-9)
    assert found["charge_span"] == pytest.approx(0.1e-6, rel=0.03)
    drifting = current + 1e-7
    with pytest.raises(tb_model.BenchError):
        tb_model.wake_charge({"time": time, "vin_current": drifting, "vcm_charge": vcm}, c_ota=0.3e-12)


def network_impedances(a, b, p, s):
    """Low-frequency impedances of the divider network as the divider deck sees them."""
    return {"z_string": s, "z_fast": (a + b) * s / (a + b + s),
            "z_pre": p + a * (b + s) / (a + b + s), "z_pre_vcm": a * s / (a + b + s)}


@pytest.mark.parametrize("a, b, p, s", [(2.9e3, 3.4e3, 3.4e3, 23e3), (5.8e3, 6.8e3, 6.8e3, 46e3)])
def test_divider_network_is_solved_from_its_impedances(a, b, p, s):
    frequency = np.array([10.0, 100e3])
    c_vcm = 13e-12
    columns = {"frequency": frequency}
    for name, value in network_impedances(a, b, p, s).items():
        columns[name] = np.array([value, value])
    columns["z_string"] = 1 / (1 / s + 2j * np.pi * frequency * c_vcm)
    v_fast, vcm = 0.46, 0.45
    mid = (v_fast * (b + s) + vcm * a) / (a + b + s)
    found = tb_model.divider_network(columns, mid, vcm, c_ota=0.5e-12)
    assert found["r_fast"] == pytest.approx(a, rel=1e-6)
    assert found["r_switch"] == pytest.approx(b, rel=1e-6)
    assert found["r_precharge"] == pytest.approx(p, rel=1e-6)
    assert found["r_string"] == pytest.approx(s, rel=1e-6)
    assert found["v_fast"] == pytest.approx(v_fast, rel=1e-6)
    assert found["c_vcm"] == pytest.approx(c_vcm + 0.5e-12, rel=1e-6)


def test_divider_network_that_cannot_be_a_divider_fails():
    frequency = np.array([10.0, 100e3])
    values = network_impedances(2.9e3, 3.4e3, 3.4e3, 23e3)
    columns = {"frequency": frequency, **{name: np.array([value, value]) for name, value in values.items()}}
    swapped = dict(columns, z_fast=columns["z_string"], z_string=columns["z_fast"])
    with pytest.raises(tb_model.BenchError):
        tb_model.divider_network(swapped, 0.45, 0.45, c_ota=0.5e-12)
    short = dict(columns, z_pre=columns["z_pre_vcm"])
    with pytest.raises(tb_model.BenchError):
        tb_model.divider_network(short, 0.45, 0.45, c_ota=0.5e-12)


def test_start_up_ends_where_the_output_joins_its_drift():
    time = np.arange(0, 4e-6, 1e-9)
    since = time - tb_model.T_PWRUP
    drift = 0.64 - 0.02e6 * (since - 0.8e-6)
    hump = 0.3 * np.exp(-np.clip(since - 0.5e-6, 0, None) / 30e-9) * (since > 0.5e-6)
    vout = np.where(since < 0.5e-6, 0.2, drift + hump)
    found = tb_model.start_up({"time": time, "vout_charge": vout})
    assert found["t_start"] == pytest.approx(0.5e-6 + 30e-9 * math.log(0.3 / 10e-3), abs=2e-9)
    assert found["v_start"] == pytest.approx(0.64 - 0.02e6 * (found["t_start"] - 0.8e-6), abs=1e-4)
    with pytest.raises(tb_model.BenchError):
        tb_model.start_up({"time": time, "vout_charge": drift})


def test_release_charge_is_the_step_of_each_node_at_the_fall():
    time = np.arange(0, 4e-6, 1e-9)
    fall = 1.332e-6
    vin_pre = 0.45 - 0.5e-3 * (time > fall + 2e-9)
    vcm = 0.45 - 0.4e-3 * (time > fall + 2e-9) * np.exp(-np.clip(time - fall, 0, None) / 0.3e-6)
    found = tb_model.release_charge({"time": time, "vin_pre": vin_pre, "vcm": vcm}, fall, c_vcm=14e-12)
    assert found["q_release_vin"] == pytest.approx(-0.5e-3 * tb_model.PHOTODIODE, rel=1e-6)
    assert found["q_release_vcm"] == pytest.approx(-0.4e-3 * 14e-12, rel=0.02)
    with pytest.raises(tb_model.BenchError):
        tb_model.release_charge({"time": time, "vin_pre": vin_pre, "vcm": vcm}, 5e-6, c_vcm=14e-12)


def test_every_jpt_vcm_instance_has_every_port():
    ports = tb_model.repository_text("design/jpt_vcm.sp").split("\n")[0].split()[2:]
    decks = tb_model.vcm_deck(1.13e-6) + tb_model.divider_deck()
    lines = [line.split() for line in decks.splitlines() if line.startswith("X") and line.split()[-1] == "JPT_VCM"]
    assert len(lines) == 6
    assert all(len(words) == len(ports) + 2 for words in lines)


def test_the_transient_is_kept_apart_from_the_open_loop():
    assert "tran" not in tb_model.core_deck()
    assert "CDRIVE" not in tb_model.step_deck() and "tran" in tb_model.step_deck()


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


def test_sequencer_counts_come_from_the_rtl(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module m #(\n  parameter int FAST_CYCLES  = 5,\n  parameter int READY_CYCLES = 36\n) ();\nendmodule\n")
    assert jpt_model.rtl_parameter("FAST_CYCLES", str(rtl)) == 5
    assert jpt_model.rtl_parameter("READY_CYCLES", str(rtl)) == 36
    with pytest.raises(ValueError):
        jpt_model.rtl_parameter("SLOW_CYCLES", str(rtl))
