import dataclasses
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# SEQUENCER
CLOCK_PERIOD = 125e-9
FIRST_EDGE = 5e-9          # first CLK rising edge after PWRUP in the testbench
T_STOP = 4e-6              # end of the testbench run


def rtl_parameter(name, path=os.path.join(ROOT, "rtl", "jpt_seq.sv")):
    """Default value of an integer parameter of the sequencer's RTL."""
    with open(path) as handle:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", handle.read())
    if len(found) != 1:
        raise ValueError(f"{path}: parameter {name} found {len(found)} times")
    return int(found[0])


PRE_CYCLES = rtl_parameter("PRE_CYCLES")
FAST_CYCLES = rtl_parameter("FAST_CYCLES")
READY_CYCLES = rtl_parameter("READY_CYCLES")
AMB_CYCLES = rtl_parameter("AMB_CYCLES")
LED_CYCLES = rtl_parameter("LED_CYCLES")

# AMBIENT-LIGHT MODE
AMBIENT_FULL = 8e-6        # top of the mode's ambient range
T_STOP_AMBIENT = 6e-6      # end of the transistor run of the mode


class ModelError(Exception):
    pass


# PARAMETERS

def checked_numbers(cls, values):
    """Field values of cls from a table of names and numbers, with every field without a default."""
    if not isinstance(values, dict):
        raise ModelError("parameters must be a table of names and numbers")
    fields = {field.name: field for field in dataclasses.fields(cls)}
    unknown = sorted(set(values) - set(fields))
    if unknown:
        raise ModelError(f"unknown parameters {unknown}")
    missing = sorted(name for name, field in fields.items()
                     if name not in values and field.default is dataclasses.MISSING)
    if missing:
        raise ModelError(f"missing parameters {missing}")
    taken = {}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        taken[name] = value
    return taken


@dataclasses.dataclass
class Ambient:
    gm_servo: float        # S, from VOUT - VIN to the current the servo draws from the hold node
    v_offset: float        # V, VOUT - VIN at which the servo draws nothing
    i_pull: float          # A, most the servo draws from the hold node
    i_push: float          # A, most it gives the hold node
    c_hold: float          # F, hold node
    gm_floor: float        # S, of the source at the floor current alone
    gm_full: float         # S, of the source at the floor current and AMBIENT_FULL
    r_floor: float         # ohm, VIN to AVSS in the mode
    r_null: float          # ohm, null path beside Rf
    i_preset: float        # A, source current as FASTCHG falls
    q_hold: float          # C, change of the hold node's charge from the opening of its switch to READY
    q_null: float          # C, put on VIN by the null path as it opens
    c_vin: float           # F, the block's load on VIN in the mode

    @classmethod
    def from_dict(cls, values):
        ambient = cls(**checked_numbers(cls, values))
        ambient.check()
        return ambient

    def check(self):
        for name in ["gm_servo", "i_pull", "i_push", "c_hold", "gm_floor", "gm_full", "r_floor", "r_null"]:
            if not getattr(self, name) > 0:
                raise ModelError(f"ambient parameter {name} must be positive, not {getattr(self, name)}")
        for name in ["i_preset", "c_vin"]:
            if getattr(self, name) < 0:
                raise ModelError(f"ambient parameter {name} must not be negative")


@dataclasses.dataclass
class Params:
    rf: float              # ohm
    cf: float              # F
    cin: float             # F, photodiode and OTA input
    a0: float              # V/V
    gbw: float             # Hz
    f2: float              # Hz, effective second pole at the loop crossover
    slew_up: float         # V/s
    slew_down: float       # V/s
    vout_high: float       # V
    t_recover: float       # s, from a saturated output back into the linear range
    t_bias: float          # s, PWRUP to the rise of the waking output stage
    slew_wake: float       # V/s, of that rise
    t_land: float          # s, PWRUP to the top of that rise
    t_start: float         # s, PWRUP to a first stage that follows its input
    v_start: float         # V, output of the balanced OTA at the top of the rise
    v_relax: float         # V, later change of that output as its bias settles
    tau_relax: float       # s, of that change
    v_hold: float          # V, ADC sampling capacitor before PWRUP
    q_wake: float          # C, given to VIN by the pair as the bias comes up
    t_charge: float        # s, PWRUP to the start of that charge
    charge_span: float     # s, over which it arrives at an even rate
    q_wake_vcm: float      # C, given to VCM by the pair as the bias comes up
    t_charge_vcm: float    # s, PWRUP to the start of that charge
    charge_span_vcm: float # s, over which it arrives at an even rate
    q_release_vin: float   # C, put on VIN by the precharge switch as PRECHG falls
    q_release_vcm: float   # C, put on VCM by the fast-charge switch as FASTCHG falls
    vcm: float             # V, the string alone
    r_string: float        # ohm, string at VCM
    v_fast: float          # V, FAST_MID unloaded
    r_fast: float          # ohm, fast divider and its switch, seen from VCM
    v_pre: float           # V, PRE_MID unloaded
    r_precharge: float     # ohm, VIN divider and its switch, seen from VIN
    c_vcm: float           # F, VCM node with its loads
    en_white: float        # V/rtHz, OTA input
    f_flicker: float       # Hz, OTA flicker corner
    en_vcm: float          # V/rtHz at 10 kHz
    temp: float            # C
    vout_low: float = 0.0
    rsh: float = 100e6     # photodiode shunt
    c_hold: float = 2e-12  # ADC sampling capacitor
    clock_period: float = CLOCK_PERIOD
    first_edge: float = FIRST_EDGE
    pre_cycles: int = PRE_CYCLES
    fast_cycles: int = FAST_CYCLES
    ready_cycles: int = READY_CYCLES
    amb_cycles: int = AMB_CYCLES
    led_cycles: int = LED_CYCLES
    ambient: Ambient = None  # the mode, when tb_model measured it

    @classmethod
    def from_dict(cls, values):
        ambient = None
        if isinstance(values, dict) and "ambient" in values:
            values = dict(values)
            ambient = Ambient.from_dict(values.pop("ambient"))
        params = cls(**checked_numbers(cls, values), ambient=ambient)
        params.check()
        return params

    def check(self):
        positive = ["rf", "cf", "cin", "a0", "gbw", "f2", "slew_up", "slew_down", "r_fast", "r_precharge",
                    "r_string", "c_vcm", "en_white", "rsh", "c_hold", "clock_period", "tau_relax", "slew_wake"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name)}")
        for name in ["t_bias", "t_land", "t_start", "v_start", "t_recover", "t_charge", "charge_span", "t_charge_vcm",
                     "charge_span_vcm", "vcm", "v_fast", "v_pre", "f_flicker", "en_vcm"]:
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative")
        if not self.vout_low < self.vcm < self.vout_high:
            raise ModelError(f"VCM {self.vcm} V lies outside the output range {self.vout_low} to {self.vout_high} V")
        if not self.t_bias <= min(self.t_land, self.t_start):
            raise ModelError("the output stage must wake before it lands and before the first stage follows")
        if not 1 <= self.pre_cycles <= self.fast_cycles <= self.ready_cycles:
            raise ModelError("the sequencer needs 1 <= pre_cycles <= fast_cycles <= ready_cycles")
        if not (self.fast_cycles <= self.amb_cycles and self.led_cycles >= 1):
            raise ModelError("the sequencer needs fast_cycles <= amb_cycles and led_cycles >= 1")

    @property
    def t_prechg(self):
        return sequencer_time(self.pre_cycles, self.first_edge, self.clock_period)

    @property
    def t_fastchg(self):
        return sequencer_time(self.fast_cycles, self.first_edge, self.clock_period)

    @property
    def t_ready(self):
        return sequencer_time(self.ready_cycles, self.first_edge, self.clock_period)

    @property
    def t_sample(self):
        """PWRUP to the fall of AMB_SAMPLE, which holds the null."""
        return sequencer_time(self.amb_cycles, self.first_edge, self.clock_period)

    @property
    def t_led(self):
        return sequencer_time(self.amb_cycles + 1, self.first_edge, self.clock_period)

    @property
    def t_ready_ambient(self):
        return sequencer_time(self.amb_cycles + 1 + self.led_cycles, self.first_edge, self.clock_period)


def sequencer_time(cycles, first_edge=FIRST_EDGE, clock_period=CLOCK_PERIOD):
    """Time from PWRUP to the edge that ends a count of the sequencer.

    An edge at or before PWRUP does not count, so the first edge that does comes first_edge
    modulo the period after PWRUP. The synchroniser takes the first two edges, and the count
    ends on the edge after its last cycle.
    """
    first = first_edge % clock_period or clock_period
    return first + (cycles + 1) * clock_period


def load(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return Params.from_dict(values)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def save(params, path):
    values = dataclasses.asdict(params)
    if values["ambient"] is None:
        del values["ambient"]
    with open(path, "w") as handle:
        json.dump(values, handle, indent=2)
        handle.write("\n")


# SMALL SIGNAL

def open_loop(params, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    p1 = 2 * np.pi * params.gbw / params.a0
    p2 = 2 * np.pi * params.f2
    return params.a0 / ((1 + s / p1) * (1 + s / p2))


def feedback_admittance(params, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / params.rf + s * params.cf


def input_admittance(params, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / params.rsh + s * params.cin


def transimpedance(params, frequency):
    """VOUT over the photocurrent drawn out of VIN."""
    gain = open_loop(params, frequency)
    feedback = feedback_admittance(params, frequency)
    return 1 / (feedback + (feedback + input_admittance(params, frequency)) / gain)


def bandwidth(params):
    frequency = np.logspace(2, 9, 7001)
    magnitude = np.abs(transimpedance(params, frequency))
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise ModelError("the transimpedance never falls by 3 dB below 1 GHz")
    index = below[0]
    level = 20 * np.log10(magnitude[index - 1:index + 1] / magnitude[0]) + 10 * math.log10(2)
    fraction = level[0] / (level[0] - level[1])
    log_f = np.log10(frequency[index - 1:index + 1])
    return 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))


def ota_noise(params, frequency):
    frequency = np.asarray(frequency, dtype=float)
    return params.en_white * np.sqrt(1 + params.f_flicker / frequency)


def input_noise(params, frequency):
    """Input-referred current noise in A/rtHz. The OTA and VCM noise both sit at the OTA input."""
    kelvin = params.temp + KELVIN
    resistor = 4 * BOLTZMANN * kelvin / params.rf
    voltage = ota_noise(params, frequency) ** 2 + params.en_vcm ** 2
    around = np.abs(feedback_admittance(params, frequency) + input_admittance(params, frequency))
    return np.sqrt(resistor + voltage * around ** 2)


def output_noise_rms(params, low, high=None):
    """VOUT noise integrated from low to high, with the kT/C of the sampling capacitor added."""
    high = high or 100 * bandwidth(params)
    frequency = np.logspace(math.log10(low), math.log10(high), 4001)
    density = (input_noise(params, frequency) * np.abs(transimpedance(params, frequency))) ** 2
    sampled = BOLTZMANN * (params.temp + KELVIN) / params.c_hold
    return math.sqrt(np.trapezoid(density, frequency) + sampled)


# WAKE-UP

def step_time(params):
    tau2 = 1 / (2 * np.pi * params.f2)
    c_floating = params.cin + params.cf * params.c_hold / (params.cf + params.c_hold)
    return min(1e-9, tau2 / 20, 1 / (20 * 2 * np.pi * params.gbw), params.r_precharge * c_floating / 20)


def arrived(since, start, span):
    """Share of a charge arriving at an even rate over span from start, a time since after PWRUP."""
    if since < start:
        return 0.0
    if since >= start + span:
        return 1.0
    return (since - start) / span


def reference_step(params, vcm, into, fast, dt):
    """VCM a step dt later, with the charge into put on it and the fast divider on if fast.

    VCM takes the exact exponential of the step towards the string, and towards the string
    and FAST_MID together while the fast charge is on, so that a stiff divider stays stable.
    """
    conductance = 1 / params.r_string
    level = params.vcm
    if fast:
        conductance += 1 / params.r_fast
        level = (params.vcm / params.r_string + params.v_fast / params.r_fast) / conductance
    return level + (vcm + into / params.c_vcm - level) * math.exp(-dt * conductance / params.c_vcm)


def wake(params, i_step, i_dark=0.0, t_wake=0.2e-6, t_stop=T_STOP, edge=2e-9, light=0.0, every=1, ramp=0.0,
         mode=False):
    """VOUT, VIN and VCM from PWRUP at t_wake, with the photocurrent stepping by i_step light later.

    i_step and i_dark may be arrays, one wake-up each, and every n-th step is kept. VIN, VOUT
    and VCM are held at AVSS until PWRUP. The ADC switch then shares the charge of the
    sampling capacitor with VOUT, and VOUT floats on it until the bias is up. While PRECHG is
    high PRE_MID feeds VIN, and while FASTCHG is high FAST_MID feeds VCM beside the string.
    As the bias comes up, the input pair puts q_wake on VIN and q_wake_vcm on VCM, each at
    its own even rate, and from t_bias the output
    stage lifts VOUT at slew_wake to v_start, from which it relaxes by v_relax. From
    t_start on the first stage is an integrator limited by the slew rate, which winds past the
    rails by as much as t_recover takes to undo. The effective second pole follows it.

    The dark current rises by ramp (A/s) from PWRUP on. In the ambient-light mode (mode) the
    block of params.ambient adds its floor and source at VIN, and runs the null and the hold
    as ambient_step describes.
    """
    i_step = np.atleast_1d(np.asarray(i_step, dtype=float))
    i_dark = np.broadcast_to(np.asarray(i_dark, dtype=float), i_step.shape)
    ramp = np.broadcast_to(np.asarray(ramp, dtype=float), i_step.shape)
    ramping = bool(np.any(ramp != 0))
    ambient = params.ambient if mode else None
    if mode and ambient is None:
        raise ModelError("the parameters hold no ambient-light mode")
    cin = params.cin + ambient.c_vin if ambient else params.cin
    source = np.full_like(i_step, ambient.i_preset) if ambient else None
    dt = step_time(params)
    count = int(math.ceil(t_stop / dt)) + 1
    time = np.arange(count) * dt
    t_alive = t_wake + params.t_bias
    t_landed = t_wake + params.t_land
    t_following = t_wake + params.t_start
    t_precharged = t_wake + params.t_prechg
    t_charged = t_wake + params.t_fastchg
    t_held = t_wake + params.t_sample

    tau1 = params.a0 / (2 * np.pi * params.gbw)
    decay1 = -math.expm1(-dt / tau1)
    decay2 = -math.expm1(-dt / (1 / (2 * np.pi * params.f2)))
    rise, fall = params.slew_up * dt, params.slew_down * dt
    lowest = params.vout_low - params.slew_up * params.t_recover
    highest = params.vout_high + params.slew_down * params.t_recover
    c_node = cin + params.cf

    # floating output: capacitance matrix of VOUT and VIN, inverted
    c_series = params.cf * cin / c_node
    determinant = (params.c_hold + params.cf) * c_node - params.cf ** 2
    inverse = np.array([[c_node, params.cf], [params.cf, params.c_hold + params.cf]]) / determinant

    vin = np.zeros_like(i_step)
    integrated = np.full_like(i_step, params.v_start)
    lifted = np.zeros_like(i_step)
    vout = np.zeros_like(i_step)
    vcm = np.zeros_like(i_step)
    kept = np.arange(0, count, every)
    wave = np.empty((len(kept), len(i_step)))
    node = np.empty((len(kept), len(i_step)))
    reference = np.empty((len(kept), len(i_step)))
    shared = False
    for index in range(count):
        now = time[index]
        if index % every == 0:
            wave[index // every] = vout
            node[index // every] = vin
            reference[index // every] = vcm
        if now < t_wake:
            continue
        current = i_dark + i_step * min(max((now - t_wake - light) / edge, 0.0), 1.0)
        through_rf = (vout - vin) / params.rf
        since = now - t_wake
        if ramping:
            current = current + ramp * since
        gate_vin = params.q_wake * (arrived(since + dt, params.t_charge, params.charge_span)
                                    - arrived(since, params.t_charge, params.charge_span))
        gate_vcm = params.q_wake_vcm * (arrived(since + dt, params.t_charge_vcm, params.charge_span_vcm)
                                        - arrived(since, params.t_charge_vcm, params.charge_span_vcm))
        into_vin = gate_vin + params.q_release_vin * (now - dt < t_precharged <= now)
        into_vcm = gate_vcm + params.q_release_vcm * (now - dt < t_charged <= now)

        # AMBIENT-LIGHT MODE
        if ambient:
            held = now - dt < t_held <= now
            pushed, source = ambient_step(params, source, vin, vout, t_charged <= now < t_held, held, dt)
            current = current - pushed
            into_vin = into_vin + ambient.q_null * held

        # REFERENCE
        vcm = reference_step(params, vcm, into_vcm, now < t_charged, dt)

        # VIN PRECHARGE
        precharge = (params.v_pre - vin) / params.r_precharge if now < t_precharged else 0.0

        # CHARGE SHARING AT PWRUP
        if not shared:
            vout = vout + params.v_hold * params.c_hold / (params.c_hold + c_series)
            vin = vout * params.cf / c_node + inverse[1, 1] * into_vin
            vout = vout + inverse[0, 1] * into_vin
            shared = True
            continue

        # FLOATING OUTPUT
        if now < t_alive:
            lifted = vout.copy()
            into_out = -through_rf
            into_in = through_rf - current - vin / params.rsh + precharge
            vout = vout + inverse[0, 0] * into_out * dt + inverse[0, 1] * (into_in * dt + into_vin)
            vin = vin + inverse[1, 0] * into_out * dt + inverse[1, 1] * (into_in * dt + into_vin)
            continue

        # OTA
        # Until its first stage takes over, the waking OTA sets its own output and does not
        # follow the input. The balanced wake-up shows how it rises, where it lands and how it
        # relaxes while the bias settles.
        if now >= t_following:
            target = vcm + params.a0 * (vcm - vin)
            change = np.clip((target - integrated) * decay1, -fall, rise)
            integrated = np.clip(integrated + change, lowest, highest)
        first = np.minimum(integrated, lifted + params.slew_wake * (now - t_alive))
        if now >= t_landed:
            first = first - params.v_relax * math.expm1(-(now - t_landed) / params.tau_relax)
        change_out = (np.clip(first, params.vout_low, params.vout_high) - vout) * decay2
        vout = vout + change_out

        # FEEDBACK NODE
        into_in = through_rf - vin / params.rsh - current + precharge
        vin = vin + (into_in * dt + into_vin + change_out * params.cf) / c_node
    return time[kept], wave, node, reference


def settle(time, vout, t_pwrup, band=4e-3, final_window=1e-6):
    """Wake-up time from PWRUP, by the transistor bench's own definition."""
    final = measure.window_mean(time, vout, time[-1] - final_window)
    return measure.settle_time(time, vout, final, band) - t_pwrup, final


def t_settle(params, i_step=4e-6, i_dark=0.0, t_wake=0.2e-6, t_stop=T_STOP, edge=2e-9):
    time, wave, _, _ = wake(params, i_step, i_dark, t_wake, t_stop, edge)
    return settle(time, wave[:, 0], t_wake + edge / 2)[0]


# AMBIENT-LIGHT MODE

def source_gm(params, current):
    """gm_eff of the degenerated source at its current, on a line from the floor to the top of the range."""
    ambient = params.ambient
    share = np.clip((np.asarray(current) - floor_current(params)) / AMBIENT_FULL, 0.0, 1.5)
    return ambient.gm_floor + (ambient.gm_full - ambient.gm_floor) * share


def floor_current(params):
    return params.vcm / params.ambient.r_floor


def null_resistance(params):
    """Rf beside the null path, which the servo sees while it runs."""
    return params.rf * params.ambient.r_null / (params.rf + params.ambient.r_null)


def null_time_constant(params, i_ambient):
    """Time constant of the null, an integrator on C_H around the source and the TIA:
    tau = C_H / (Gm gm_eff (Rf || R_null))."""
    ambient = params.ambient
    gm = source_gm(params, i_ambient + floor_current(params))
    return ambient.c_hold / (ambient.gm_servo * gm * null_resistance(params))


def ambient_step(params, source, vin, vout, nulling, held, dt):
    """Current that the block pushes into VIN, and the source current a step dt later.

    The source pushes its current and the floor takes VIN / r_floor. While the servo runs, the
    null path carries (VOUT - VIN) / r_null, and the servo draws
    clip(Gm (VOUT - VIN - v_offset), -i_push, i_pull) from C_H, so the source's current
    rises at gm_eff times that over C_H. As AMB_SAMPLE falls the hold's charge q_hold
    lowers it by gm_eff q_hold / C_H.
    """
    ambient = params.ambient
    if held:
        source = source - source_gm(params, source) * ambient.q_hold / ambient.c_hold
    pushed = source - vin / ambient.r_floor
    if nulling:
        pushed = pushed + (vout - vin) / ambient.r_null
        pull = np.clip(ambient.gm_servo * (vout - vin - ambient.v_offset), -ambient.i_push, ambient.i_pull)
        source = np.maximum(source + source_gm(params, source) * pull * dt / ambient.c_hold, 0.0)
    return pushed, source


def ambient_wake(params, i_led, i_ambient, ramp=0.0, t_wake=0.2e-6, t_stop=T_STOP_AMBIENT, edge=1e-9, every=1):
    """VOUT, VIN and VCM in the mode, with i_ambient from before PWRUP and i_led from LED_ON."""
    return wake(params, i_led, i_ambient, t_wake, t_stop, edge, light=params.t_led, every=every, ramp=ramp,
                mode=True)


def reading_error(params, i_ambient, i_led=4e-6, ramp=0.0):
    """The parts of the current error of a reading at READY in the mode, in A, each as it reaches
    VOUT through Rf.

    residual: VOUT - VIN is v_offset at the hold, so that much over Rf || R_null stays
        unnulled and reaches VOUT through Rf alone.
    unfinished: what is left at the hold of the start, the ambient and the floor less the
        preset, as exp(-(t_sample - t_fastchg) / tau), without the slew.
    lag: an integrator lags a ramp by ramp tau.
    hold: gm_eff q_hold / C_H.
    drift: the ambient's change from the hold to READY.
    led: the LED step's own tail, first order in Rf Cf.
    kt_c: gm_eff sqrt(kT / C_H), an rms figure, frozen in each reading.
    """
    ambient = params.ambient
    if ambient is None:
        raise ModelError("the parameters hold no ambient-light mode")
    tau = null_time_constant(params, i_ambient)
    gm = source_gm(params, i_ambient + floor_current(params))
    start = i_ambient + floor_current(params) - ambient.i_preset
    return {
        "residual": ambient.v_offset / null_resistance(params),
        "unfinished": start * math.exp(-(params.t_sample - params.t_fastchg) / tau),
        "lag": ramp * tau,
        "hold": gm * ambient.q_hold / ambient.c_hold,
        "drift": ramp * (params.t_ready_ambient - params.t_sample),
        "led": -i_led * math.exp(-(params.t_ready_ambient - params.t_led) / (params.rf * params.cf)),
        "kt_c": float(gm * math.sqrt(BOLTZMANN * (params.temp + KELVIN) / ambient.c_hold)),
    }


def ambient_figures(params, i_ambient, i_led, t_wake=0.2e-6, t_stop=T_STOP_AMBIENT):
    """t_settle of the mode from PWRUP, and VOUT - VCM at the hold and at the end, in us and mV."""
    time, wave, _, reference = ambient_wake(params, i_led, i_ambient, t_wake=t_wake, t_stop=t_stop)
    t_pwrup = t_wake + 1e-9
    settled, _ = settle(time, wave[:, 0], t_pwrup)
    difference = wave[:, 0] - reference[:, 0]
    return {"t_settle_us": settled * 1e6,
            "hold_mv": float(np.interp(t_pwrup + params.t_sample, time, difference)) * 1e3,
            "final_mv": measure.window_mean(time, difference, time[-1] - 1e-6) * 1e3}


# SUMMARY

def figures(params, t_stop=T_STOP):
    return {
        "zt_1k_model_kohm": abs(transimpedance(params, 1e3)) / 1e3,
        "bw_model_khz": bandwidth(params) / 1e3,
        "in_10k_model_pa": float(input_noise(params, 1e4)) * 1e12,
        "t_settle_model_us": t_settle(params, t_stop=t_stop) * 1e6,
    }


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="figures of the front-end model at one corner's parameters")
    parser.add_argument("params", help="JSON file of parameters, as tb_model writes it")
    args = parser.parse_args(argv)
    try:
        values = figures(load(args.params))
    except ModelError as error:
        print(f"jpt_model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
