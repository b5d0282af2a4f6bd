# ------------------------------------------------------------------------------
# pleat_model.py   Following error, noise, slew and wake of pleat-drive
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np


# ---- parameters --------------------------------------------------------------

@dataclass
class Follower:
    vth_v: float            # MP2 threshold, fitted square law
    beta_a_v2: float        # MP2 beta = mu Cox W / L, fitted square law
    i2_a: float             # MP2 bias current
    loop_gain: float        # DC loop gain of the follower loop (V/V)
    crossover_hz: float     # loop crossover, Tian probe


@dataclass
class Noise:
    white_a2_hz: float      # drain current white level, MP2 and X sink together
    flicker_a2: float       # flicker coefficient: S_id = white + flicker / f^af
    flicker_exponent: float  # af
    gm2_s: float            # MP2 transconductance
    line_frequency: np.ndarray = None   # bias lines' noise at the gate ...
    line_density: np.ndarray = None     # ... V^2/Hz, through their sensitivity


@dataclass
class Slew:
    gate_volts: np.ndarray      # gate levels of the tables below
    gate_farads: np.ndarray     # gate capacitance of the load fixture
    sink_amps: np.ndarray       # MN1's current, Y parked, ZDRV at its class-AB peak
    fold_peak_a: float          # class-AB X sink at its peak
    cc_f: float                 # compensation capacitor


@dataclass
class Wake:
    t_enable_s: float           # EN pin edge to ENB low (enable input stage)
    t_zdrv_s: float             # ENB low to MN1 at 90 % of its peak
    y_farads: float             # node Y: MP1's gate and the pair
    y_swing_v: float            # Y from VDD to its level
    y_unwind_a: float           # current that pulls Y down at wake
    bias_time_s: np.ndarray     # bias lines after ENB low ...
    bias_error_v: dict = field(default_factory=dict)   # ... their error from final
    sensitivity: dict = field(default_factory=dict)    # dV(GATE)/dV(line), loop closed


# ---- following error ---------------------------------------------------------

def level_shift(follower):
    """V(GATE) - V(VIN) = VSG2 = Vth + sqrt(2 I2 / beta)"""
    return follower.vth_v + np.sqrt(2 * follower.i2_a / follower.beta_a_v2)


def gm2(follower):
    """gm2 = sqrt(2 beta I2)"""
    return np.sqrt(2 * follower.beta_a_v2 * follower.i2_a)


def output_resistance(follower):
    """rout = 1 / (gm2 A_loop)"""
    return 1 / (gm2(follower) * follower.loop_gain)


def following_error(follower, load_amps):
    """dV = I_load rout"""
    return load_amps * output_resistance(follower)


def output_impedance(follower, frequency):
    """Z_out(f) = 1 / (gm2 A(f)), A(f) = A_loop / (1 + j f A_loop / f_c)"""
    gain = follower.loop_gain / (1 + 1j * frequency * follower.loop_gain / follower.crossover_hz)
    return 1 / (gm2(follower) * gain)


# ---- distortion --------------------------------------------------------------

def gate_swing(follower, shift, capacitance, level, amplitude, frequency, points=256,
               iterations=200):
    """One period of g = v_in + s(g) - Z_out * (C(g) dg/dt), by harmonic balance

    v_in = level - s(level) + amplitude sin(w t); s(g) is the level shift against the gate
    level, C(g) the gate capacitance. The linear parts (s'(level), C(level)) are solved
    exactly at each harmonic; the rest is iterated. It neglects gm2's change over the swing.
    Returns the gate's harmonics G_k (V, complex), k = 0 .. points/2.
    """
    omega = 2 * np.pi * frequency
    phase = 2 * np.pi * np.arange(points) / points
    k = np.arange(points // 2 + 1)
    impedance = output_impedance(follower, k * frequency)
    impedance[0] = output_impedance(follower, 0.0)
    delta = 1e-3
    slope = (shift(level + delta) - shift(level - delta)) / (2 * delta)
    c_level = capacitance(level)
    linear = 1 - slope + impedance * 1j * k * omega * c_level

    drive = np.fft.rfft(level - shift(level) + amplitude * np.sin(phase)) / points
    gate = np.full(points, level, dtype=float)
    for _ in range(iterations):
        derivative = np.fft.irfft(1j * k * omega * np.fft.rfft(gate), points)
        rest = shift(gate) - slope * gate
        load = (capacitance(gate) - c_level) * derivative
        harmonics = (drive + np.fft.rfft(rest) / points
                     - impedance * np.fft.rfft(load) / points) / linear
        new = np.fft.irfft(harmonics * points, points)
        if np.max(np.abs(new - gate)) < 1e-9:
            return harmonics
        gate = new
    raise ValueError(f"harmonic balance did not converge at {amplitude} V, {frequency} Hz")


def total_distortion(harmonics, highest=9):
    """THD = sqrt(sum of |G_k|^2, k = 2 .. 9) / |G_1|, in dB (the thd bench's sum)"""
    return 10 * np.log10(np.sum(np.abs(harmonics[2:highest + 1]) ** 2) / np.abs(harmonics[1]) ** 2)


# ---- noise -------------------------------------------------------------------

def current_noise(noise, frequency):
    """S_id(f) = S_white + K_f / f^af"""
    return noise.white_a2_hz + noise.flicker_a2 / frequency ** noise.flicker_exponent


def gate_noise_density(noise, follower, frequency):
    """S_vg(f) = (S_id(f) / gm2^2 + S_line(f)) |1 / (1 + j f / f_c)|^2

    S_id holds MP2 and the X sink; S_line the bias lines VBN and VBP, each through its
    quasi-static gain to the gate, uncorrelated. It neglects the fold, the IF source and
    the inverter.
    """
    closed_loop = 1 / (1 + (frequency / follower.crossover_hz) ** 2)
    density = current_noise(noise, frequency) / noise.gm2_s ** 2
    if noise.line_frequency is not None:
        density = density + np.interp(frequency, noise.line_frequency, noise.line_density)
    return density * closed_loop


def gate_noise_rms(noise, follower, f_low=10e3, f_high=10e6):
    """v_n = sqrt(integral of S_vg df), 10 kHz to 10 MHz"""
    frequency = np.logspace(np.log10(f_low), np.log10(f_high), 2001)
    return np.sqrt(np.trapezoid(gate_noise_density(noise, follower, frequency), frequency))


# ---- slew --------------------------------------------------------------------

def gate_capacitance(slew, volts):
    """C_gate(V), the load fixture's small-signal capacitance"""
    return np.interp(volts, slew.gate_volts, slew.gate_farads)


def sink_current(slew, volts):
    """I_sink(V), MN1 with ZDRV at its class-AB peak"""
    return np.interp(volts, slew.gate_volts, slew.sink_amps)


def slew_fall(slew, low, high):
    """SR_fall = I_sink / C_gate over 20 to 80 % of the step

    I_sink is MN1's current with Y parked at VDD, the inverter's class-AB peak: an upper
    bound, since Y does not reach VDD in a step. It neglects Cc and the drains.
    """
    volts = np.linspace(low + 0.2 * (high - low), low + 0.8 * (high - low), 200)
    seconds = np.trapezoid(gate_capacitance(slew, volts) / sink_current(slew, volts), volts)
    return 0.6 * (high - low) / seconds


def slew_rise(slew):
    """SR_rise = I_fold,peak / Cc (Cc's current is carried by the class-AB X sink)

    It neglects node X's own capacitance and MP1's limit, so it reads high.
    """
    return slew.fold_peak_a / slew.cc_f


# ---- wake --------------------------------------------------------------------

def slew_time(slew, vdd, level, v_linear):
    """t_slew = integral from level + v_lin to VDD of C_gate(V) / I_sink(V) dV"""
    volts = np.linspace(level + v_linear, vdd, 400)
    return np.trapezoid(gate_capacitance(slew, volts) / sink_current(slew, volts), volts)


def loop_tau(follower):
    """tau_loop = 1 / (2 pi f_c)"""
    return 1 / (2 * np.pi * follower.crossover_hz)


def linear_range(slew, follower, level):
    """v_lin = SR tau_loop: the slew ends where the loop's exponential is as steep"""
    rate = sink_current(slew, level) / gate_capacitance(slew, level)
    return rate * loop_tau(follower)


def unwind_time(wake):
    """t_unwind = C_Y dV_Y / I_Y (Y from its parked VDD to its level)"""
    return wake.y_farads * wake.y_swing_v / wake.y_unwind_a


def bias_error(wake, seconds):
    """e_bias(t) = sum over lines of dV(GATE)/dV(line) x (V_line(t) - V_line final)"""
    total = np.zeros_like(seconds)
    for line, error in wake.bias_error_v.items():
        total += wake.sensitivity[line] * np.interp(seconds, wake.bias_time_s, error,
                                                    left=error[0], right=error[-1])
    return total


def wake_terms(follower, slew, wake, vdd, level, band=0.02, start=None):
    """t = t_enable + t_zdrv + t_slew + t_unwind + tau_loop ln(v_lin / band)

    start: the gate's level at the enable edge, VDD once parked; after a short power-down
    it has not reached VDD, and the slew covers less (none below level + v_lin).
    """
    top = vdd if start is None else start
    v_linear = min(linear_range(slew, follower, level), max(top - level, 0.0))
    return {
        "t_enable": wake.t_enable_s,
        "t_zdrv": wake.t_zdrv_s,
        "t_slew": slew_time(slew, top, level, v_linear) if top > level + v_linear else 0.0,
        "t_unwind": unwind_time(wake),
        "t_linear": loop_tau(follower) * np.log(max(v_linear / band, 1.0)),
        "v_linear": v_linear,
    }


def wake_time(follower, slew, wake, vdd, level, band=0.02, start=None):
    """t_wake: last time |e_loop(t) + e_bias(t)| > band, e_loop = v_lin exp(-(t - t_s) / tau_loop)

    The edge's terms add in series up to t_s = t_enable + t_zdrv + max(t_slew, t_unwind);
    the bias lines settle in parallel and add their quasi-static error at the gate.
    It neglects the bias lines' effect on the sink current during the slew.
    """
    terms = wake_terms(follower, slew, wake, vdd, level, band, start)
    top = vdd if start is None else start
    t_edge = terms["t_enable"] + terms["t_zdrv"] + max(terms["t_slew"], terms["t_unwind"])
    seconds = np.linspace(0, max(t_edge + 20 * loop_tau(follower), wake.bias_time_s[-1]), 20001)
    after = seconds >= t_edge
    decay = np.exp(-np.clip(seconds - t_edge, 0, None) / loop_tau(follower))
    loop = np.where(after, terms["v_linear"] * decay, top - level)
    bias = bias_error(wake, seconds - wake.t_enable_s) * (seconds >= wake.t_enable_s)
    outside = np.abs(loop + bias) > band
    if outside[-1]:
        raise ValueError("the model's gate never settles within the band")
    last = np.nonzero(outside)[0][-1] if np.any(outside) else 0
    terms["t_wake"] = seconds[last + 1]
    terms["t_edge"] = t_edge
    return terms
