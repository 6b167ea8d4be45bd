import dataclasses
import json
import math
import os
import re
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import jpt_model  # noqa: E402
import pulses  # noqa: E402
import tb_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal_params(**changes):
    """An OTA far faster than the feedback network, awake at PWRUP, a VCM that is there at once
    and no precharge."""
    values = dict(rf=50e3, cf=3e-12, cin=1e-15, a0=1e5, gbw=30e6, f2=150e6, slew_up=1e12, slew_down=1e12,
                  vout_high=1.7, t_recover=0.0, t_bias=0.0, slew_wake=1e12, t_land=0.0, t_start=0.0, v_start=0.0,
                  v_relax=0.0, tau_relax=1e-9, v_hold=0.0, q_wake=0.0, t_charge=0.0, charge_span=0.0,
                  q_wake_vcm=0.0, t_charge_vcm=0.0, charge_span_vcm=0.0,
                  q_release_vin=0.0, q_release_vcm=0.0, vcm=0.45, r_string=1.0, v_fast=0.45, r_fast=1.0,
                  v_pre=0.45, r_precharge=1e15, c_vcm=1e-12, en_white=20e-9, f_flicker=0.0, en_vcm=0.0, temp=27.0)
    values.update(changes)
    return jpt_model.Params.from_dict(values)


def precharge_params(**changes):
    """As ideal_params, with VIN held to a stiff PRE_MID through the precharge switch for 5.1 us."""
    values = dict(r_precharge=1e3, pre_cycles=40, fast_cycles=40, ready_cycles=60, amb_cycles=60)
    values.update(changes)
    return ideal_params(**values)


def asleep(t_wake, **changes):
    """Times of an OTA whose output stage wakes at t_wake and whose first stage follows at once."""
    return dict(t_bias=t_wake, t_land=t_wake, t_start=t_wake, **changes)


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
    params = ideal_params(**asleep(0.5e-6), v_hold=0.9, c_hold=2e-12, cin=15e-12)
    time, vout, vin, _ = jpt_model.wake(params, 0.0, t_stop=0.3e-6)
    series = params.cf * params.cin / (params.cf + params.cin)
    index = np.searchsorted(time, 0.2e-6) + 1
    assert vout[index, 0] == pytest.approx(0.9 * 2e-12 / (2e-12 + series), rel=1e-3)
    assert vin[index, 0] == pytest.approx(vout[index, 0] * params.cf / (params.cf + params.cin), rel=1e-3)
    assert np.all(np.diff(vout[index:, 0]) < 0)


def test_input_pair_charge_kicks_the_output_by_q_over_cf():
    params = ideal_params(**asleep(0.3e-6), t_charge=0.3e-6, gbw=200e6, f2=1e9)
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
    params = ideal_params(**asleep(2e-6), t_charge=0.1e-6, charge_span=span, q_wake=0.4e-12, cin=15e-12, rf=1e12)
    time, vout, vin, _ = jpt_model.wake(params, 0.0, t_stop=0.5e-6)
    inverse = np.linalg.inv([[params.c_hold + params.cf, -params.cf], [-params.cf, params.cin + params.cf]])
    before, after = np.searchsorted(time, [0.295e-6, 0.305e-6 + span])
    assert vin[before, 0] == pytest.approx(0.0, abs=1e-9)
    assert vin[after, 0] == pytest.approx(inverse[1, 1] * 0.4e-12, rel=1e-3)
    assert vout[after, 0] == pytest.approx(inverse[0, 1] * 0.4e-12, rel=1e-3)


def test_waking_output_rises_at_its_slew_and_lands():
    params = precharge_params(t_bias=0.3e-6, slew_wake=5e6, t_land=0.5e-6, t_start=1.5e-6, v_start=0.7,
                              cin=15e-12, r_precharge=3e3, f2=1e9)
    time, vout, _, _ = jpt_model.wake(params, 0.0, t_stop=1.2e-6)
    start, middle, landed = np.searchsorted(time, [0.2e-6 + 0.3e-6, 0.2e-6 + 0.35e-6, 0.2e-6 + 0.49e-6])
    assert (vout[middle, 0] - vout[start, 0]) / (time[middle] - time[start]) == pytest.approx(5e6, rel=0.03)
    assert vout[landed, 0] == pytest.approx(0.7, abs=1e-3)


def test_balanced_output_relaxes_while_the_first_stage_waits():
    params = precharge_params(t_bias=0.2e-6, t_land=0.3e-6, t_start=3e-6, v_start=0.7, v_relax=-0.08,
                              tau_relax=40e-9, f2=1e9, cin=15e-12, r_precharge=3e3)
    time, vout, _, _ = jpt_model.wake(params, 0.0, t_stop=1e-6)
    for since in [20e-9, 40e-9, 120e-9]:
        index = np.searchsorted(time, 0.2e-6 + 0.3e-6 + since)
        expected = 0.7 - 0.08 * (1 - math.exp(-(time[index] - 0.5e-6) / 40e-9))
        assert vout[index, 0] == pytest.approx(expected, abs=1e-3)


def test_waking_ota_lands_at_its_start_level_and_then_follows():
    params = precharge_params(**dict(asleep(0.4e-6), t_start=0.6e-6), v_start=0.7, cin=15e-12, r_precharge=3e3)
    time, vout, _, _ = jpt_model.wake(params, 0.0, t_stop=1.5e-6)
    landed = np.searchsorted(time, 0.2e-6 + 0.59e-6)
    assert vout[landed, 0] == pytest.approx(0.7, abs=1e-3)
    assert vout[-1, 0] < 0.6


# PRECHARGE AND REFERENCE

def test_precharge_takes_the_sleeping_input_to_pre_mid():
    params = precharge_params(**asleep(5e-6), cin=15e-12, r_precharge=3e3, rf=1e12, v_pre=0.44)
    time, vout, vin, vcm = jpt_model.wake(params, 0.0, t_stop=0.8e-6)
    c_in = params.cin + params.cf * params.c_hold / (params.cf + params.c_hold)
    tau = params.r_precharge * c_in
    later = np.searchsorted(time, 0.2e-6 + tau)
    assert vin[later, 0] == pytest.approx(0.44 * (1 - math.exp(-(time[later] - 0.2e-6) / tau)), rel=0.02)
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


def test_input_is_released_when_prechg_falls():
    params = precharge_params(**asleep(20e-6), cin=15e-12, rf=1e12, pre_cycles=2, fast_cycles=8, ready_cycles=13)
    time, _, vin, _ = jpt_model.wake(params, 2e-6, t_stop=1.5e-6)
    release = 0.2e-6 + params.t_prechg
    before, after = np.searchsorted(time, [release - 2e-9, release + 0.4e-6])
    held = 0.45 - 2e-6 * params.r_precharge
    assert vin[before, 0] == pytest.approx(held, abs=0.5e-3)
    c_node = params.cin + params.cf * params.c_hold / (params.cf + params.c_hold)
    assert vin[after, 0] - vin[before, 0] == pytest.approx(-2e-6 * (time[after] - time[before]) / c_node, rel=0.02)


def test_vcm_charges_beside_the_string_and_recovers_on_it_alone():
    params = ideal_params(**asleep(20e-6), v_fast=0.46, r_fast=4e3, r_string=30e3, c_vcm=12e-12, fast_cycles=4)
    time, _, _, vcm = jpt_model.wake(params, 2e-6, t_stop=2e-6)
    both = 1 / (1 / 4e3 + 1 / 30e3)
    level = (0.46 / 4e3 + 0.45 / 30e3) * both
    early = np.searchsorted(time, 0.2e-6 + 30e-9)
    assert vcm[early, 0] == pytest.approx(level * (1 - math.exp(-(time[early] - 0.2e-6) / (both * 12e-12))), rel=0.01)
    release = 0.2e-6 + params.t_fastchg
    before, later = np.searchsorted(time, [release - 2e-9, release + 0.4e-6])
    assert vcm[before, 0] == pytest.approx(level, abs=20e-6)
    expected = 0.45 + (vcm[before, 0] - 0.45) * math.exp(-(time[later] - time[before]) / (30e3 * 12e-12))
    assert vcm[later, 0] == pytest.approx(expected, abs=20e-6)


def test_vcm_takes_its_own_wake_charge_and_vin_none_of_it():
    params = ideal_params(**asleep(20e-6), r_string=30e3, r_fast=1e15, c_vcm=12e-12)
    charged = dataclasses.replace(params, q_wake_vcm=0.3e-12, t_charge_vcm=0.1e-6)
    time, _, plain_vin, plain = jpt_model.wake(params, 0.0, t_stop=1e-6)
    _, _, charged_vin, kicked = jpt_model.wake(charged, 0.0, t_stop=1e-6)
    later = np.searchsorted(time, 0.2e-6 + 0.3e-6)
    expected = 0.3e-12 / 12e-12 * math.exp(-(time[later] - 0.2e-6 - 0.1e-6) / (30e3 * 12e-12))
    assert kicked[later, 0] - plain[later, 0] == pytest.approx(expected, rel=0.01)
    assert np.array_equal(plain_vin, charged_vin)


def test_photocurrent_during_the_precharge_leaves_vcm_alone():
    params = precharge_params(**asleep(20e-6), cin=15e-12, r_fast=4e3, r_string=30e3, c_vcm=12e-12)
    _, _, _, dark = jpt_model.wake(params, 0.0, t_stop=1e-6)
    _, _, _, lit = jpt_model.wake(params, 8e-6, t_stop=1e-6)
    assert np.array_equal(dark, lit)


def test_switch_charges_step_vin_at_prechg_and_vcm_at_fastchg():
    params = precharge_params(gbw=200e6, f2=1e9, r_string=30e3, c_vcm=12e-12, pre_cycles=4, fast_cycles=10,
                              ready_cycles=36)
    charged = dataclasses.replace(params, q_release_vin=-8e-15, q_release_vcm=-6e-15)
    time, plain, _, vcm = jpt_model.wake(params, 0.0, t_stop=2.5e-6)
    _, kicked, _, stepped = jpt_model.wake(charged, 0.0, t_stop=2.5e-6)

    # precharge switch, into the awake loop
    opened = 0.2e-6 + params.t_prechg
    later = np.searchsorted(time, opened + 0.3e-6)
    expected = 8e-15 / params.cf * math.exp(-(time[later] - opened) / (params.rf * params.cf))
    assert kicked[later, 0] - plain[later, 0] == pytest.approx(expected, rel=0.05)
    assert np.array_equal(stepped[time < 0.2e-6 + params.t_fastchg], vcm[time < 0.2e-6 + params.t_fastchg])

    # fast-charge switch, onto VCM
    after = np.searchsorted(time, 0.2e-6 + params.t_fastchg) + 1
    assert stepped[after, 0] - vcm[after, 0] == pytest.approx(-6e-15 / 12e-12, rel=0.01)


# AMBIENT-LIGHT MODE

def ambient_values(**changes):
    """A servo far from its limits, a source of one gm, no floor, no preset error and a clean hold."""
    values = dict(gm_servo=20e-6, v_offset=0.0, i_pull=1e-3, i_push=1e-3, c_hold=2e-12, gm_floor=10e-6,
                  gm_full=10e-6, r_floor=1e15, r_null=50e3, i_preset=2e-6, q_hold=0.0, q_null=0.0, c_vin=0.0)
    values.update(changes)
    return values


def mode_params(**changes):
    """An ideal front end with a short sequence: the null from 0.63 us, the hold at 1.38 us, LED_ON
    at 1.505 us and READY at 2.255 us. The loop around Cf is fast against the null."""
    params = ideal_params(cf=0.5e-12, gbw=10e6, f2=40e6, amb_cycles=10, led_cycles=6)
    return dataclasses.replace(params, ambient=jpt_model.Ambient.from_dict(ambient_values(**changes)))


def reading(params, i_ambient, i_led=0.0, ramp=0.0, at=None, t_stop=3e-6):
    time, vout, _, vcm = jpt_model.ambient_wake(params, i_led, i_ambient, ramp, t_stop=t_stop)
    return float(np.interp(0.2e-6 + (at or params.t_ready_ambient), time, vout[:, 0] - vcm[:, 0]))


def test_null_decays_with_its_time_constant():
    params = mode_params(i_preset=0.0)
    time, vout, vin, _ = jpt_model.ambient_wake(params, 0.0, 2e-6, t_stop=1.5e-6)
    tau = jpt_model.null_time_constant(params, 2e-6)
    assert tau == pytest.approx(2e-12 / (20e-6 * 10e-6 * 25e3))
    start = 0.2e-6 + params.t_fastchg
    early, late = (np.interp(start + since, time, vout[:, 0] - vin[:, 0]) for since in (0.2e-6, 0.6e-6))
    assert math.log(early / late) / 0.4e-6 == pytest.approx(1 / tau, rel=0.05)


def test_servo_offset_stays_as_a_residual_through_rf():
    params = mode_params(gm_servo=80e-6, v_offset=2e-3)
    expected = jpt_model.reading_error(params, 2e-6)["residual"] * params.rf
    assert expected == pytest.approx(2e-3 * (1 + params.rf / 50e3))
    assert reading(params, 2e-6) == pytest.approx(expected, rel=0.02)


def test_hold_charge_lowers_the_source_by_gm_over_c_hold():
    params = mode_params(gm_servo=80e-6, q_hold=10e-15)
    assert jpt_model.reading_error(params, 2e-6)["hold"] == pytest.approx(50e-9)
    assert reading(params, 2e-6) == pytest.approx(50e-9 * params.rf, rel=0.02)


def test_ramp_is_lagged_by_the_null_and_drifts_after_the_hold():
    params = mode_params(gm_servo=80e-6)
    error = jpt_model.reading_error(params, 2e-6, ramp=20e-3)
    assert error["lag"] == pytest.approx(20e-3 * jpt_model.null_time_constant(params, 2e-6))
    assert error["drift"] == pytest.approx(20e-3 * (2.255e-6 - 1.38e-6))
    expected = (error["lag"] + error["drift"]) * params.rf
    assert reading(params, 2e-6, ramp=20e-3) == pytest.approx(expected, rel=0.1)


def test_preset_far_off_is_left_unfinished_at_the_hold():
    params = mode_params(gm_servo=5e-6, i_preset=0.0)
    error = jpt_model.reading_error(params, 2e-6)["unfinished"]
    tau = jpt_model.null_time_constant(params, 2e-6)
    assert error == pytest.approx(2e-6 * math.exp(-(1.38e-6 - 0.63e-6) / tau))
    assert reading(params, 2e-6) == pytest.approx(error * params.rf, rel=0.15)


def test_led_step_settles_from_led_on_with_rf_cf():
    params = mode_params(gm_servo=80e-6)
    figures = jpt_model.ambient_figures(params, 2e-6, 4e-6, t_stop=3.5e-6)
    expected = params.t_led + params.rf * params.cf * math.log(4e-6 * params.rf / 4e-3)
    assert figures["t_settle_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["final_mv"] == pytest.approx(4e-6 * params.rf * 1e3, rel=1e-3)


def test_floor_and_preset_start_the_null_from_their_difference():
    params = mode_params(r_floor=225e3, i_preset=1e-6, gm_servo=1e-12)
    before = reading(params, 0.0, at=params.t_fastchg - 10e-9)
    assert before == pytest.approx((params.vcm / 225e3 - 1e-6) * params.rf, rel=0.02)


def test_source_gm_follows_its_current_between_floor_and_full():
    params = mode_params(gm_floor=9e-6, gm_full=13e-6, r_floor=225e3)
    floor = jpt_model.floor_current(params)
    assert jpt_model.source_gm(params, floor) == pytest.approx(9e-6)
    assert jpt_model.source_gm(params, floor + 4e-6) == pytest.approx(11e-6)
    assert jpt_model.source_gm(params, floor + 8e-6) == pytest.approx(13e-6)
    assert jpt_model.source_gm(params, 0.0) == pytest.approx(9e-6)


def test_mode_without_its_parameters_fails():
    params = ideal_params()
    with pytest.raises(jpt_model.ModelError):
        jpt_model.ambient_wake(params, 4e-6, 4e-6)
    with pytest.raises(jpt_model.ModelError):
        jpt_model.reading_error(params, 4e-6)


def test_mode_parameters_load_and_fail():
    values = dataclasses.asdict(ideal_params())
    del values["ambient"]
    values["ambient"] = ambient_values()
    assert jpt_model.Params.from_dict(values).ambient.gm_servo == pytest.approx(20e-6)
    for changed in [dict(ambient_values(), c_hold=-1e-12), dict(ambient_values(), extra=1.0),
                    {name: value for name, value in ambient_values().items() if name != "q_hold"},
                    dict(ambient_values(), gm_servo="fast"), dict(ambient_values(), gm_full=float("nan"))]:
        with pytest.raises(jpt_model.ModelError):
            jpt_model.Params.from_dict(dict(values, ambient=changed))


def test_mode_parameters_survive_a_save(tmp_path):
    params = mode_params()
    jpt_model.save(params, tmp_path / "params.json")
    assert jpt_model.load(tmp_path / "params.json") == params
    jpt_model.save(ideal_params(), tmp_path / "plain.json")
    assert "ambient" not in json.loads((tmp_path / "plain.json").read_text())


# SEQUENCER

@pytest.mark.parametrize("first_edge, t_prechg, t_fastchg, t_ready",
                         [(5e-9, 0.255e-6, 0.630e-6, 1.755e-6), (-1e-9, 0.374e-6, 0.749e-6, 1.874e-6),
                          (0.0, 0.375e-6, 0.750e-6, 1.875e-6)])
def test_sequencer_times(first_edge, t_prechg, t_fastchg, t_ready):
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    params = dataclasses.replace(params, first_edge=first_edge, pre_cycles=1, fast_cycles=4, ready_cycles=13)
    assert params.t_prechg == pytest.approx(t_prechg)
    assert params.t_fastchg == pytest.approx(t_fastchg)
    assert params.t_ready == pytest.approx(t_ready)


def test_sequencer_counts_come_from_the_rtl(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module m #(\n  parameter int PRE_CYCLES   = 2,\n  parameter int FAST_CYCLES  = 5,\n"
                   "  parameter int READY_CYCLES = 36\n) ();\nendmodule\n")
    assert jpt_model.rtl_parameter("PRE_CYCLES", str(rtl)) == 2
    assert jpt_model.rtl_parameter("FAST_CYCLES", str(rtl)) == 5
    assert jpt_model.rtl_parameter("READY_CYCLES", str(rtl)) == 36
    with pytest.raises(ValueError):
        jpt_model.rtl_parameter("SLOW_CYCLES", str(rtl))


def test_counts_out_of_order_fail():
    with pytest.raises(jpt_model.ModelError):
        ideal_params(pre_cycles=5, fast_cycles=4)
    with pytest.raises(jpt_model.ModelError):
        ideal_params(fast_cycles=4, amb_cycles=3)
    with pytest.raises(jpt_model.ModelError):
        ideal_params(led_cycles=0)


@pytest.mark.parametrize("first_edge, t_sample, t_led, t_ready", [(5e-9, 3.005e-6, 3.130e-6, 4.755e-6),
                                                                  (-1e-9, 3.124e-6, 3.249e-6, 4.874e-6)])
def test_sequencer_times_of_the_mode(first_edge, t_sample, t_led, t_ready):
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    params = dataclasses.replace(params, first_edge=first_edge, amb_cycles=23, led_cycles=13)
    assert params.t_sample == pytest.approx(t_sample)
    assert params.t_led == pytest.approx(t_led)
    assert params.t_ready_ambient == pytest.approx(t_ready)


def test_counts_of_the_mode_come_from_the_rtl(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module m #(\n  parameter int AMB_CYCLES   = 23,\n  parameter int LED_CYCLES   = 13\n) ();\nendmodule\n")
    assert jpt_model.rtl_parameter("AMB_CYCLES", str(rtl)) == 23
    assert jpt_model.rtl_parameter("LED_CYCLES", str(rtl)) == 13
    assert (jpt_model.AMB_CYCLES, jpt_model.LED_CYCLES) == (jpt_model.rtl_parameter("AMB_CYCLES"),
                                                            jpt_model.rtl_parameter("LED_CYCLES"))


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


# PULSE TRAIN

@pytest.mark.parametrize("values, index", [([0.5, -3.0, 2.0], 1), ([2.0, -3.0, 0.5], 1), ([-3.0, 0.5, 2.0], 0)])
def test_worst_is_the_largest_magnitude(values, index):
    assert pulses.worst(values) == (index, -3.0)


@pytest.mark.parametrize("order", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_lowest_snr_is_the_weakest_pulse(order):
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    played = pulses.play(params, np.tile(order, 250), period=10e-3, width=5e-6)
    figures = pulses.summary(played, 10e-3)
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
        pulses.play(params, np.array([4e-6]), period=10e-3, width=1.5e-6)


def cardiac_readings(snr_db, count=4000, period=10e-3, rate=1.2, seed=3):
    """Readings with a cardiac sine of 1 mV amplitude and white noise of the given per-reading SNR."""
    rng = np.random.default_rng(seed)
    sigma = math.sqrt(0.5e-6 / 10 ** (snr_db / 10))
    moments = np.arange(count) * period
    return 0.8 + 1e-3 * np.sin(2 * math.pi * rate * moments + 0.3) + rng.normal(0.0, sigma, count)


# The per-reading SNR must read within 0.5 dB and the in-band one within 1 dB, so that a
# factor of 2 in power (3 dB) is always caught.
@pytest.mark.parametrize("snr_db", [10.0, 20.0])
def test_cardiac_snr_of_a_known_signal(snr_db):
    found = pulses.cardiac(cardiac_readings(snr_db), 10e-3)
    assert found["rate_hz"] == pytest.approx(1.2, abs=5e-3)
    assert found["amplitude"] == pytest.approx(1e-3, rel=0.05)
    assert abs(found["snr_db"] - snr_db) < 0.5
    band = snr_db + 10 * math.log10(50 / 2.5)
    assert abs(found["snr_band_db"] - band) < 1.0


def test_cardiac_snr_off_by_a_factor_of_two_fails():
    found = pulses.cardiac(cardiac_readings(20.0), 10e-3)
    assert abs(found["snr_db"] - (20.0 + 10 * math.log10(2))) >= 0.5
    assert abs(found["snr_db"] - (20.0 - 10 * math.log10(2))) >= 0.5
    doubled = pulses.cardiac(cardiac_readings(20.0 - 10 * math.log10(2)), 10e-3)
    assert abs(doubled["snr_db"] - 20.0) >= 0.5


@pytest.mark.parametrize("readings, period", [(np.full(1000, np.nan), 10e-3), (np.ones((2, 500)), 10e-3),
                                              (np.ones(100), 10e-3), (np.ones(1000), 0.2), (["a"] * 1000, 10e-3)])
def test_garbled_readings_fail(readings, period):
    with pytest.raises(jpt_model.ModelError):
        pulses.cardiac(readings, period)


def test_pulse_command(capsys):
    assert pulses.main([os.path.join(CASES, "model_params_tt.json"), "--pulses", "500"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(float(printed["pulses"])) == 500
    assert 0.5 <= float(printed["cardiac_rate_hz"]) <= 3
    assert pulses.main([os.path.join(CASES, "model_params_garbled.json"), "--pulses", "500"]) == 1
    assert pulses.main([os.path.join(CASES, "model_params_tt.json"), "--pulses", "3"]) == 1


# PARAMETER INPUT

def test_valid_parameters_load():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    assert params.rf == pytest.approx(98.36e3, rel=1e-3)


@pytest.mark.parametrize("name", ["model_params_missing.json", "model_params_garbled.json",
                                  "model_params_nan.json", "model_params_text.json", "no_such_file.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(jpt_model.ModelError):
        jpt_model.load(os.path.join(CASES, name))


def test_unknown_and_impossible_parameters_fail():
    with open(os.path.join(CASES, "model_params_tt.json")) as handle:
        values = json.load(handle)
    for changed in [dict(values, gain_db=80), dict(values, rf=-98e3), dict(values, vcm=1.9),
                    dict(values, t_start=values["t_bias"] / 2), dict(values, tau_relax=0.0)]:
        with pytest.raises(jpt_model.ModelError):
            jpt_model.Params.from_dict(changed)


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
def test_slew_of_a_ramp(slew):
    time = np.arange(0, 4e-6, 1e-9)
    start = tb_model.T_PWRUP + 0.3e-6
    vout = np.clip((time - start) * slew, 0, 1.6)
    rate, leave = tb_model.edge(time, vout, 0.0, 0.0, 1.6, rising=True)
    assert rate == pytest.approx(slew, rel=1e-3)
    assert leave == pytest.approx(start + 0.16 / slew, abs=2e-9)


def balanced_wake(rise_at=0.15e-6, slew=8e6, floor=0.15, peak=0.75, settled=0.65, tau=40e-9, part_at=0.24e-6):
    """A balanced output that floats, rises at slew, peaks and relaxes, and an unbalanced one
    that leaves it at part_at."""
    time = np.arange(0, 1.3e-6, 0.5e-9)
    since = time - tb_model.T_PWRUP
    top = rise_at + (peak - floor) / slew
    balanced = np.where(since < rise_at, floor, floor + slew * (since - rise_at))
    relaxing = settled + (peak - settled) * np.exp(-(since - top) / tau)
    balanced = np.where(since < top, balanced, relaxing)
    lower = balanced + np.where(since > part_at, 2e6 * (since - part_at), 0.0)
    return {"time": time, "vout_balanced": balanced, "vout_lower": lower}


@pytest.mark.parametrize("slew, tau", [(8e6, 40e-9), (5e6, 25e-9)])
def test_start_up_of_a_synthetic_wake(slew, tau):
    columns = balanced_wake(slew=slew, tau=tau)
    found = tb_model.start_up(columns, lag=10e-9)
    top = 0.15e-6 + 0.6 / slew
    assert found["slew_wake"] == pytest.approx(slew, rel=0.01)
    assert found["t_bias"] == pytest.approx(0.15e-6 - 10e-9, abs=2e-9)
    assert found["t_land"] == pytest.approx(top - 10e-9, abs=2e-9)
    assert found["v_start"] == pytest.approx(0.75, abs=3e-3)
    assert found["v_start"] + found["v_relax"] == pytest.approx(0.65, abs=1e-3)
    assert found["tau_relax"] == pytest.approx(tau, rel=0.05)
    assert found["t_start"] == pytest.approx(0.24e-6 + 1.5e-9 - 10e-9, abs=2e-9)


def test_start_up_without_a_parting_fails():
    columns = balanced_wake()
    with pytest.raises(tb_model.BenchError):
        tb_model.start_up(dict(columns, vout_lower=columns["vout_balanced"]), lag=0.0)


def test_input_charge_is_the_follower_charge_with_c_ota_at_vcm_added():
    time = np.arange(0, 4e-6, 1e-9)
    current = np.where((time > 0.5e-6) & (time < 0.6e-6), 3e-6, 0.0) - np.where(time < 0.3e-6, 0.2e-6, 0.0)
    vcm = np.full_like(time, 0.45)
    found = tb_model.wake_charge({"time": time, "vin_current": current, "vcm_balanced": vcm}, c_ota=0.3e-12)
    assert found["q_wake"] == pytest.approx(0.24e-12 + 0.3e-12 * 0.45, rel=0.01)
    assert found["t_charge"] == pytest.approx(0.5e-6 - tb_model.T_PWRUP, abs=3e-9)
    assert found["charge_span"] == pytest.approx(0.1e-6, rel=0.03)
    drifting = current + 1e-7
    with pytest.raises(tb_model.BenchError):
        tb_model.wake_charge({"time": time, "vin_current": drifting, "vcm_balanced": vcm}, c_ota=0.3e-12)


def balanced_vcm(network, charge, start, span):
    """VCM of the balanced core as the model's reference gives it, with the fast divider on
    until the long FASTCHG falls."""
    reference = types.SimpleNamespace(**network)
    dt = 1e-9
    since = np.arange(0, 1.2e-6, dt)
    vcm, wave = 0.0, np.empty_like(since)
    for index, moment in enumerate(since):
        wave[index] = vcm
        into = charge * (jpt_model.arrived(moment + dt, start, span) - jpt_model.arrived(moment, start, span))
        vcm = jpt_model.reference_step(reference, vcm, into, moment < tb_model.LONG_FAST_CHARGE, dt)
    return {"time": tb_model.T_PWRUP + since, "vcm_balanced": wave}


NETWORK = {"vcm": 0.45, "r_string": 23e3, "v_fast": 0.452, "r_fast": 6e3, "c_vcm": 13e-12}


@pytest.mark.parametrize("start, span", [(0.19e-6, 0.11e-6), (0.28e-6, 0.15e-6)])
def test_vcm_charge_is_fitted_to_the_balanced_vcm(start, span):
    found = tb_model.vcm_wake_charge(balanced_vcm(NETWORK, 0.4e-12, start, span), NETWORK)
    assert found["q_wake_vcm"] == pytest.approx(0.4e-12, rel=0.01)
    assert found["t_charge_vcm"] == pytest.approx(start, abs=3e-9)
    assert found["charge_span_vcm"] == pytest.approx(span, abs=3e-9)


def test_vcm_without_a_charge_fails_its_fit():
    with pytest.raises(tb_model.BenchError):
        tb_model.vcm_wake_charge(balanced_vcm(NETWORK, 0.0, 0.2e-6, 0.1e-6), NETWORK)


def network_columns(a, p, s, v_fast, v_pre, vcm, c_vcm):
    """The string's impedances and the window levels of the open and the loaded copy."""
    frequency = np.array([10.0, 100e3])
    both = a * s / (a + s)
    level = (v_fast / a + vcm / s) * both
    string = {"frequency": frequency, "z_string": 1 / (1 / s + 2j * np.pi * frequency * c_vcm)}
    string["z_string"][0] = s
    time = np.arange(0, 1.1e-6, 1e-9)
    flat = np.ones_like(time)
    window = {"time": time, "vcm_open": level * flat, "vin_open": v_pre * flat,
              "vcm_load": (level - tb_model.LOAD_CURRENT * both) * flat,
              "vin_load": (v_pre - tb_model.LOAD_CURRENT * p) * flat}
    return string, window


@pytest.mark.parametrize("a, p, s", [(4.6e3, 7.4e3, 23e3), (9.2e3, 14.8e3, 46e3)])
def test_divider_network_is_solved_from_its_levels(a, p, s):
    string, window = network_columns(a, p, s, v_fast=0.452, v_pre=0.448, vcm=0.45, c_vcm=13e-12)
    found = tb_model.divider_network(string, window, 0.45, c_ota=0.5e-12)
    assert found["r_fast"] == pytest.approx(a, rel=1e-6)
    assert found["r_precharge"] == pytest.approx(p, rel=1e-6)
    assert found["r_string"] == pytest.approx(s, rel=1e-6)
    assert found["v_fast"] == pytest.approx(0.452, rel=1e-6)
    assert found["v_pre"] == pytest.approx(0.448, rel=1e-6)
    assert found["c_vcm"] == pytest.approx(13e-12 + 0.5e-12, rel=1e-6)


def test_divider_network_that_cannot_be_a_divider_fails():
    string, window = network_columns(4.6e3, 7.4e3, 23e3, v_fast=0.45, v_pre=0.45, vcm=0.45, c_vcm=13e-12)
    stiff = dict(window, vcm_load=window["vcm_open"] - tb_model.LOAD_CURRENT * 30e3)
    with pytest.raises(tb_model.BenchError):
        tb_model.divider_network(string, stiff, 0.45, c_ota=0.5e-12)
    backwards = dict(window, vin_load=window["vin_open"] + 1e-3)
    with pytest.raises(tb_model.BenchError):
        tb_model.divider_network(string, backwards, 0.45, c_ota=0.5e-12)


def test_release_charge_is_the_step_of_each_node_as_its_switch_opens():
    time = np.arange(0, 1.2e-6, 0.5e-9)
    pre_on = np.where(time < 0.46e-6, 1.8, 0.0)
    fast_on = np.where(time < 0.83e-6, 1.8, 0.0)
    ramp = 0.40 + 0.2e6 * (time - 0.46e-6)
    vin_pre = np.where(time < 0.46e-6, ramp, 0.40 - 1.2e-3)
    vcm = 0.45 - 0.9e-3 * (time >= 0.83e-6) * np.exp(-np.clip(time - 0.83e-6, 0, None) / 0.3e-6)
    columns = {"time": time, "vin_pre": vin_pre, "vcm": vcm, "pre_on": pre_on, "fast_on": fast_on}
    found = tb_model.release_charge(columns, c_vcm=14e-12)
    assert found["q_release_vin"] == pytest.approx(-1.2e-3 * tb_model.PHOTODIODE, rel=0.02)
    assert found["q_release_vcm"] == pytest.approx(-0.9e-3 * 14e-12, rel=0.03)
    with pytest.raises(tb_model.BenchError):
        tb_model.release_charge(dict(columns, pre_on=np.full_like(time, 1.8)), c_vcm=14e-12)


# DECKS

def corner_values(folder):
    tb_model.corner_file(str(folder), 0.255e-6, 0.63e-6, 3.005e-6, 3.13e-6, 4.755e-6)
    with open(os.path.join(folder, tb_model.CORNER_FILE)) as handle:
        lines = handle.read().splitlines()
    values = {}
    for line in lines[1:]:
        name, value = line.removeprefix(".param ").split("=")
        values[name] = value
    return values


def test_corner_file_gives_the_windows_drives_and_wire_loads(tmp_path):
    values = corner_values(tmp_path)
    assert float(values["t_prechg"]) == 0.255e-6 and float(values["t_fastchg"]) == 0.63e-6
    assert float(values["t_wake"]) == tb_model.T_WAKE and float(values["unbalance"]) == tb_model.UNBALANCE
    for net in ["VCM", "PWRUP_N", "VIN", "VOUT"]:
        assert values[f"c_wire_{net.lower()}"] == tb_model.wire_load(net)


@pytest.mark.parametrize("name", tb_model.MODEL_DECKS)
def test_model_decks_are_whole_and_use_only_given_parameters(name, tmp_path):
    path = os.path.join(ROOT, "model", "decks", f"{name}.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith(f"model_{name}: ")
    assert lines[1] == f".include {tb_model.CORNER_FILE}" and lines[-1] == ".end"
    assert "set num_threads=1" in lines
    deck = tb_model.model_deck(name)
    assert [line for line in deck.splitlines() if line.lower().startswith(".include")] == lines[1:2]
    given = set(corner_values(tmp_path)) | {"vdd"}
    used = {word for expression in re.findall(r"\{([^}]*)\}", deck)
            for word in re.findall(r"[A-Za-z_]\w*", expression)} - {"n", "max", "time", "tanh", "v", "LED_ON"}
    assert used <= given


def test_every_jpt_vcm_instance_has_every_port():
    ports = tb_model.repository_text("design/jpt_vcm.sp").split("\n")[0].split()[2:]
    decks = tb_model.model_deck("vcm") + tb_model.model_deck("divider")
    lines = [line.split() for line in decks.splitlines() if line.startswith("X") and line.split()[-1] == "JPT_VCM"]
    assert len(lines) == 7
    assert all(len(words) == len(ports) + 2 for words in lines)


def test_the_transient_is_kept_apart_from_the_open_loop():
    analysis = re.compile(r"(?m)^\s*tran\s")
    assert not analysis.search(tb_model.model_deck("core"))
    assert "CDRIVE" not in tb_model.model_deck("step") and analysis.search(tb_model.model_deck("step"))


def test_sampling_switch_is_driven_as_the_wake_bench_drives_it(tmp_path, monkeypatch):
    bench = tb_model.repository_text("benches/tb_wake.sp")
    deck = tb_model.model_deck("passive")
    drive = tb_model.sample_drive(bench)
    assert [words[1] for words in drive] == ["SAMPLE", "SAMPLE_N"]
    assert tb_model.sample_drive(deck) == drive
    assert "XADC_BENCH 0 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC" in deck
    without = "\n".join(line for line in bench.splitlines() if not line.startswith("VSAMPLE_N"))
    with pytest.raises(tb_model.BenchError):
        tb_model.sample_drive(without)

    # a passive deck that opens the switch is refused before anything runs
    shipped = tb_model.model_deck
    opened = deck.replace("VSAMPLE SAMPLE 0 {vdd}", "VSAMPLE SAMPLE 0 0")
    monkeypatch.setattr(tb_model, "model_deck", lambda name: opened if name == "passive" else shipped(name))
    with pytest.raises(tb_model.BenchError, match="SAMPLE"):
        tb_model.extract(str(tmp_path), pool=None)


def test_deck_is_run_with_the_header_and_cells_after_its_title(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(tb_model.subprocess, "run", lambda *args, **kwargs: types.SimpleNamespace(returncode=0))
    tb_model.run(str(tmp_path), "passive", tb_model.model_deck("passive"))
    with open(tmp_path / "passive.sp") as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("model_passive: ")
    assert lines[1:4] == [f".include {os.path.abspath('header.spice')}", f".include {os.path.abspath('cells.spice')}",
                          f".include {tb_model.CORNER_FILE}"]
    with pytest.raises(tb_model.BenchError, match=".end"):
        tb_model.run(str(tmp_path), "passive", tb_model.model_deck("passive").removesuffix(".end"))


def test_bench_decks_set_their_parameters_and_own_files(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = tb_model.bench_deck("benches/tb_wake.sp", "wake_late", {"t_edge": "-1n"})
    assert deck.splitlines()[0] == tb_model.repository_text("benches/tb_wake.sp").splitlines()[0]
    assert ".param t_edge=-1n" in deck.splitlines()
    assert "wrdata wake_late_wake.txt" in deck
    assert ".include" not in deck.lower() and "$ROOT" not in deck
    with pytest.raises(tb_model.BenchError):
        tb_model.bench_deck("benches/tb_wake.sp", "wake", {"t_light": "1u"})


def test_run_length_of_the_wake_bench():
    assert tb_model.run_length("benches/tb_wake.sp") == pytest.approx(4e-6)
    assert tb_model.spice_number("12.5meg") == pytest.approx(12.5e6)
    with pytest.raises(tb_model.BenchError):
        tb_model.spice_number("4 us")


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


# EXTRACTION OF THE MODE

def test_source_gm_is_read_at_the_floor_and_at_full_range():
    hold = np.arange(0.2, 1.9, 0.005)
    current = 20e-6 * np.exp(-(hold - 0.2) / 0.5)
    found = tb_model.source_curve({"hold": hold, "port": current - 2e-6}, 2e-6, 1.8)
    assert found["gm_floor"] == pytest.approx(2e-6 / 0.5, rel=0.01)
    assert found["gm_full"] == pytest.approx(10e-6 / 0.5, rel=0.01)
    with pytest.raises(tb_model.BenchError):
        tb_model.source_curve({"hold": hold, "port": np.abs(current - 10e-6)}, 2e-6, 1.8)
    with pytest.raises(tb_model.BenchError):
        tb_model.source_curve({"hold": hold, "port": current / 4 - 2e-6}, 2e-6, 1.8)


def test_servo_gain_offset_limits_and_null_path():
    difference = np.arange(-0.4, 0.9001, 0.005)
    pull = np.clip(8.5e-6 * (difference + 0.3e-3), -2.5e-6, 2.4e-6)
    found = tb_model.servo_gain({"diff": difference, "pull": pull, "null": difference / 100e3})
    assert found["gm_servo"] == pytest.approx(8.5e-6, rel=1e-6)
    assert found["v_offset"] == pytest.approx(-0.3e-3, rel=1e-3)
    assert (found["i_pull"], found["i_push"]) == (pytest.approx(2.4e-6), pytest.approx(2.5e-6))
    assert found["r_null"] == pytest.approx(100e3)
    with pytest.raises(tb_model.BenchError):
        tb_model.servo_gain({"diff": difference, "pull": -pull, "null": difference / 100e3})
    with pytest.raises(tb_model.BenchError):
        tb_model.servo_gain({"diff": difference, "pull": np.abs(pull) + 1e-9, "null": difference / 100e3})


def synthetic_null_run(q_null, step, i_preset=1e-6, i_floor=1.9e-6):
    time = np.arange(0, 5.2e-6, 0.5e-9)
    t_fast, t_open = tb_model.T_PWRUP + 0.63e-6, tb_model.T_PWRUP + 3.005e-6
    fast = np.where((time > tb_model.T_PWRUP) & (time < t_fast), 1.8, 0.0)
    sample = np.where((time > tb_model.T_PWRUP) & (time < t_open), 1.8, 0.0)
    port = np.where(time < t_fast, i_floor - i_preset, -4e-6) + np.where(time > t_open, 20e-9, 0.0)
    width = 3e-9
    port = port - q_null * np.exp(-0.5 * ((time - t_open - 10e-9) / width) ** 2) / (width * math.sqrt(2 * math.pi))
    hold = 0.93 + np.where(time > t_open + 1e-9, step, 0.0)
    return {"time": time, "fast": fast, "sample": sample, "port": port, "hold": hold}


@pytest.mark.parametrize("q_null, step", [(5e-15, 2e-3), (-8e-15, -1e-3)])
def test_hold_and_null_charges_of_a_synthetic_run(q_null, step):
    found = tb_model.null_and_hold(synthetic_null_run(q_null, step), 1.9e-6, 2.4e-12, 4.755e-6)
    assert found["i_preset"] == pytest.approx(1e-6, rel=1e-6)
    assert found["q_hold"] == pytest.approx(step * 2.4e-12, rel=1e-6)
    assert found["q_null"] == pytest.approx(q_null, rel=0.02)


def test_null_run_that_ends_before_ready_fails():
    columns = synthetic_null_run(5e-15, 2e-3)
    short = {name: values[columns["time"] < 4e-6] for name, values in columns.items()}
    with pytest.raises(tb_model.BenchError):
        tb_model.null_and_hold(short, 1.9e-6, 2.4e-12, 4.755e-6)


def synthetic_mode_run(t_led=3.13e-6, tau=0.2e-6):
    time = np.arange(0, 6e-6, 1e-9)
    since = time - tb_model.T_PWRUP
    rise = lambda moment: np.where(since > moment, 1.8, 0.0)  # noqa: E731
    vout = 0.45 + np.where(since > t_led, 0.4 * (1 - np.exp(-(since - t_led) / tau)), 0.0)
    return {"time": time, "vout": vout, "vcm": np.full_like(time, 0.45), "pwrup": rise(0.0),
            "ready": rise(4.755e-6), "led_on": rise(t_led), "sample": 1.8 - rise(3.005e-6) + 0 * rise(0.0),
            "avdd": np.full_like(time, 1.8)}


def test_settle_of_the_mode_from_a_synthetic_run():
    found = tb_model.ambient_settle(synthetic_mode_run())
    assert found["t_settle_us"] == pytest.approx((3.13e-6 + 0.2e-6 * math.log(0.4 / 4e-3)) * 1e6, abs=2e-3)
    assert found["final_mv"] == pytest.approx(400.0, abs=0.05)
    assert found["t_led_us"] == pytest.approx(3.13, abs=2e-3)
    columns = synthetic_mode_run()
    columns["led_on"] = np.zeros_like(columns["time"])
    with pytest.raises(tb_model.BenchError):
        tb_model.ambient_settle(columns)


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_mode_decks_that_print_too_little_or_garbage_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    log = "floor_a = -1.9e-06\nc_hold_farad = -2.38e-12\nc_vin_farad = -9.4e-14\n"
    hold = np.arange(0.2, 1.9, 0.005)
    current = 20e-6 * np.exp(-(hold - 0.2) / 0.5)
    write_columns(tmp_path / "amb_source.txt", {"time": hold, "hold": hold, "port": current - 1.9e-6})
    difference = np.arange(-0.4, 0.9001, 0.005)
    pull = np.clip(8.5e-6 * difference, -2.5e-6, 2.4e-6)
    write_columns(tmp_path / "amb_servo.txt", {"time": difference + 1, "diff": difference, "pull": pull,
                                               "null": difference / 100e3})
    write_columns(tmp_path / "amb_loop.txt", synthetic_null_run(5e-15, 2e-3))
    ambient = tb_model.ambient_parameters(str(tmp_path), log)
    assert ambient.r_floor == pytest.approx(0.45 / 1.9e-6)
    assert ambient.c_hold == pytest.approx(2.38e-12)

    with pytest.raises(tb_model.BenchError, match="c_vin_farad"):
        tb_model.ambient_parameters(str(tmp_path), log.replace("c_vin_farad", "c_vin"))
    with pytest.raises(tb_model.BenchError):
        tb_model.ambient_parameters(str(tmp_path), log.replace("-2.38e-12", "nan"))
    text = (tmp_path / "amb_servo.txt").read_text().splitlines()
    (tmp_path / "amb_servo.txt").write_text("\n".join(text[:40] + ["0.1 0.1 garbage 1e-6"] + text[40:]) + "\n")
    with pytest.raises(tb_model.BenchError):
        tb_model.ambient_parameters(str(tmp_path), log)
    (tmp_path / "amb_servo.txt").unlink()
    with pytest.raises(tb_model.BenchError, match="no such file"):
        tb_model.ambient_parameters(str(tmp_path), log)


def test_mode_deck_is_driven_and_lit_as_the_mode_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = tb_model.model_deck("amb_wake")
    bench = tb_model.repository_text(tb_model.AMBIENT_BENCH)
    assert tb_model.element_lines(deck, tb_model.AMBIENT_DRIVE) == tb_model.element_lines(bench, tb_model.AMBIENT_DRIVE)
    assert "$ROOT" not in deck and ".subckt sky130_fd_sc_hd__buf_2" in deck
    with pytest.raises(tb_model.BenchError):
        tb_model.element_lines(deck.replace("BLED ", "* BLED "), tb_model.AMBIENT_DRIVE)

    shipped = tb_model.model_deck
    dimmed = deck.replace("I={i_led*0.5*", "I={0.5*i_led*0.5*")
    monkeypatch.setattr(tb_model, "model_deck", lambda name: dimmed if name == "amb_wake" else shipped(name))
    with pytest.raises(tb_model.BenchError, match="tb_amb"):
        tb_model.extract(str(tmp_path), pool=None)


def test_corner_file_gives_the_windows_of_the_mode(tmp_path):
    values = corner_values(tmp_path)
    assert float(values["t_sample"]) == pytest.approx(3.005e-6) and float(values["t_led"]) == pytest.approx(3.13e-6)
    assert float(values["t_ready_amb"]) == pytest.approx(4.755e-6)
    assert float(values["i_amb"]) == tb_model.AMBIENT and float(values["i_led"]) == tb_model.LED


# PULSED OPERATION WITH AMBIENT

def test_ambient_flickers_at_full_depth():
    level, slope = pulses.ambient_light([0.0, 1 / 400, 1 / 200], 8e-6, 100.0)
    assert level == pytest.approx([0.0, 4e-6, 8e-6], abs=1e-15)
    assert slope == pytest.approx([0.0, 4e-6 * 2 * math.pi * 100, 0.0], abs=1e-12)
    level, slope = pulses.ambient_light([0.0], 8e-6, 100.0, start=0.25)
    assert (level[0], slope[0]) == (pytest.approx(4e-6), pytest.approx(4e-6 * 2 * math.pi * 100))


def test_mode_off_leaves_the_range_where_ambient_and_led_pass_8_ua():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    period = 1 / 24.3
    currents = np.full(40, 4e-6)
    played = pulses.play_ambient(params, currents, period, 8e-6, 100.0, mode=False)
    level, slope = pulses.ambient_light(np.arange(40) * period, 8e-6, 100.0, pulses.FLICKER_PHASE)
    lit = level + slope * params.t_ready + 4e-6
    assert played["outside_pct"] == pytest.approx(100 * np.mean(lit > 8e-6))
    assert 0 < played["outside_pct"] < 100
    with pytest.raises(jpt_model.ModelError):
        pulses.play_ambient(params, currents, period, 8e-6, 100.0, mode=True)


def test_mode_off_subtracts_a_steady_ambient():
    params = jpt_model.load(os.path.join(CASES, "model_params_tt.json"))
    played = pulses.play_ambient(params, np.full(4, 4e-6), 1 / 25, 2e-6, 0.0, mode=False)
    plain = pulses.play_ambient(params, np.full(4, 4e-6), 1 / 25, 0.0, 0.0, mode=False)
    assert played["reading"] == pytest.approx(plain["reading"], abs=1e-3)


def test_plot_of_the_mains_cases(tmp_path):
    rows = [{"rate_hz": rate, "flicker_hz": flicker, "mode": mode, "cardiac_snr_band_db": 30.0 - mode}
            for rate in [100.0, 25.0] for flicker in [0.0, 100.0, 120.0] for mode in [0, 1]]
    pulses.plot_cases(rows, tmp_path / "cases.png")
    assert 1e3 < (tmp_path / "cases.png").stat().st_size < 60e3
