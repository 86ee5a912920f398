import dataclasses
import math

import numpy as np

# CONVERTER CONSTANTS
VREF = 1.2
LSB = 2.4 / 65536
INPUT_CM = 0.6
CAL_CM = VREF / 2
BOLTZMANN = 1.380649e-23
UNITS = (16, 8, 4, 2, 1, 1)

# CONTROLLER CONSTANTS (rtl/zoom_ctrl.sv)
N_FINE = 150
DEN = N_FINE * (N_FINE - 1) // 2
RSH = 20
RECIP = (24576 * (1 << RSH) + DEN // 2) // DEN
K_CAL = 16

# LOOP CONSTANTS
# int2's Cs2 / Ci2 is one unit over two equal units; the quantizer weighs y1 and y2 with equal pairs
G2 = 0.5
A1 = 1.0
# ph2 is 486 ns long; the switches take a few ns of it
T_SETTLE = 480e-9


@dataclasses.dataclass(frozen=True)
class Blocks:
    cdac_p: tuple
    cdac_n: tuple
    half_p: float
    half_n: float
    top_parasitic: float
    ota1_input_cap: float
    ota1_gain: float
    ota1_gbw_hz: float
    ota1_offset_v: float
    ota1_swing_v: float
    ota1_noise_v2_hz: float
    ota2_gain: float
    ota2_gbw_hz: float
    ota2_offset_v: float
    ota2_swing_v: float
    latch_trip_v: float
    quantizer_trip_after0_v: float
    quantizer_trip_after1_v: float
    temperature_c: float


# FIGURE CHECKS
POSITIVE = ("half_p", "half_n", "top_parasitic", "ota1_input_cap", "ota1_gbw_hz", "ota1_swing_v",
            "ota1_noise_v2_hz", "ota2_gbw_hz", "ota2_swing_v")
GAINS = ("ota1_gain", "ota2_gain")
OFFSETS = ("ota1_offset_v", "ota2_offset_v", "latch_trip_v", "quantizer_trip_after0_v", "quantizer_trip_after1_v")


def real_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"block figure {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"block figure {name} is not finite: {value!r}")
    return value


def blocks_from_figures(figures):
    missing = [field.name for field in dataclasses.fields(Blocks) if field.name not in figures]
    if missing:
        raise ValueError(f"block figures missing: {', '.join(missing)}")
    unknown = sorted(set(figures) - {field.name for field in dataclasses.fields(Blocks)})
    if unknown:
        raise ValueError(f"unknown block figures: {', '.join(unknown)}")
    values = {}
    for side in ("cdac_p", "cdac_n"):
        groups = figures[side]
        if len(groups) != len(UNITS):
            raise ValueError(f"block figure {side} needs {len(UNITS)} group capacitances, got {len(groups)}")
        caps = tuple(real_number(f"{side}[{i}]", c) for i, c in enumerate(groups))
        # each group within 20 % of its unit count times the array's mean unit
        unit = sum(caps) / sum(UNITS)
        for i, (c, n) in enumerate(zip(caps, UNITS)):
            if not 0.8 * n * unit < c < 1.2 * n * unit:
                raise ValueError(f"block figure {side}[{i}] = {c:.4g} F is not near {n} units of {unit:.4g} F")
        values[side] = caps
    for field in dataclasses.fields(Blocks):
        if field.name not in values:
            values[field.name] = real_number(field.name, figures[field.name])
    for name in POSITIVE:
        if values[name] <= 0:
            raise ValueError(f"block figure {name} must be positive: {values[name]!r}")
    for name in GAINS:
        if values[name] <= 10:
            raise ValueError(f"block figure {name} is no amplifier's gain: {values[name]!r}")
    for name in OFFSETS:
        if abs(values[name]) > 0.5:
            raise ValueError(f"block figure {name} is beyond any offset: {values[name]!r}")
    if not -60 <= values["temperature_c"] <= 150:
        raise ValueError(f"block figure temperature_c is out of range: {values['temperature_c']!r}")
    return Blocks(**values)


def ideal_blocks(temperature_c=27.0, unit=80e-15):
    return Blocks(cdac_p=tuple(n * unit for n in UNITS), cdac_n=tuple(n * unit for n in UNITS),
                  half_p=unit / 2, half_n=unit / 2, top_parasitic=1e-18, ota1_input_cap=1e-18,
                  ota1_gain=1e12, ota1_gbw_hz=1e12, ota1_offset_v=0.0, ota1_swing_v=10.0,
                  ota1_noise_v2_hz=1e-30, ota2_gain=1e12, ota2_gbw_hz=1e12, ota2_offset_v=0.0,
                  ota2_swing_v=10.0, latch_trip_v=0.0, quantizer_trip_after0_v=0.0,
                  quantizer_trip_after1_v=0.0, temperature_c=temperature_c)


# CAPACITANCES
def side_array(blocks, side):
    return np.array(blocks.cdac_p if side == "p" else blocks.cdac_n)


def integrating_cap(blocks):
    # Ci1 is 32 units of the array's own size; its mismatch is left out
    return (sum(blocks.cdac_p) + sum(blocks.cdac_n)) / 2


def top_plate_total(blocks, side):
    half = blocks.half_p if side == "p" else blocks.half_n
    return side_array(blocks, side).sum() + half + blocks.top_parasitic


def top_plate_mean(blocks):
    return (top_plate_total(blocks, "p") + top_plate_total(blocks, "n")) / 2


def ota1_input_side(blocks):
    # what ota1's virtual ground carries in ph2: the top plates and its own input gates
    return top_plate_mean(blocks) + blocks.ota1_input_cap


# DAC
def code_groups(d):
    # the controller's enc(): groups (16, 8, 4, 2, 1, 1); 32 is the only code with the last group
    d = np.asarray(d, dtype=np.int64)
    bits = np.stack([(d >> 4) & 1, (d >> 3) & 1, (d >> 2) & 1, (d >> 1) & 1, d & 1, np.zeros_like(d)], axis=-1)
    bits[d == 32] = 1
    return bits


def differential_residue(blocks, vinp, vinn, d, load_p, load_n):
    # P: sum C_pg (Vinp - D_g VREF) + C_hp VREF; N: sum C_ng (Vinn - (1 - D_g) VREF) - C_hn VREF
    groups = code_groups(d)
    cp, cn = side_array(blocks, "p"), side_array(blocks, "n")
    charge_p = vinp * cp.sum() - VREF * (groups @ cp) + blocks.half_p * VREF
    charge_n = vinn * cn.sum() - VREF * ((1 - groups) @ cn) - blocks.half_n * VREF
    return charge_p / load_p - charge_n / load_n


# COARSE SAR
def coarse_search(blocks, vinp, vinn):
    # floating top plates; the latch sees topn - topp against its trip point
    load_p, load_n = top_plate_total(blocks, "p"), top_plate_total(blocks, "n")
    code = np.zeros(np.shape(vinp), dtype=np.int64)
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        above = differential_residue(blocks, vinp, vinn, trial, load_p, load_n) > blocks.latch_trip_v
        code = np.where(above, trial, code)
    return code


def clamped_coarse(code):
    return np.clip(code, 1, 30)


# INTEGRATORS
def integrator_step(gain, c_in, c_fb):
    # finite gain A: leak and charge gain of an SC integrator with c_in on its virtual ground
    denominator = 1 + 1 / gain + c_in / (gain * c_fb)
    return (1 + 1 / gain) / denominator, 1 / denominator


def settling_error(gbw_hz, c_in, c_fb):
    # single-pole linear settling in ph2 at the loop's feedback factor
    beta = c_fb / (c_fb + c_in)
    return math.exp(-2 * math.pi * beta * gbw_hz * T_SETTLE)


def quantizer_decision(blocks, y1, y2, previous):
    trip = np.where(previous == 1, blocks.quantizer_trip_after1_v, blocks.quantizer_trip_after0_v)
    return (y2 + A1 * y1 > trip).astype(np.int64)


# FINE LOOP
def fine_decisions(blocks, vinp, vinn, k):
    ci = integrating_cap(blocks)
    c_in1 = ota1_input_side(blocks)
    leak1, gain1 = integrator_step(blocks.ota1_gain, c_in1, ci)
    settle1 = 1 - settling_error(blocks.ota1_gbw_hz, c_in1, ci)
    # int2: Cs2 on its virtual ground against Ci2 = 2 Cs2
    leak2, gain2 = integrator_step(blocks.ota2_gain, G2, 1.0)
    settle2 = 1 - settling_error(blocks.ota2_gbw_hz, G2, 1.0)
    residue_low = differential_residue(blocks, vinp, vinn, k - 1, ci, ci)
    residue_high = differential_residue(blocks, vinp, vinn, k + 2, ci, ci)
    # the OTA's offset on the top plates' charge
    offset1 = blocks.ota1_offset_v * c_in1 / ci
    # reset: each OTA in unity feedback, its output at its offset
    y1 = np.full(np.shape(vinp), blocks.ota1_offset_v)
    y2 = np.full(np.shape(vinp), blocks.ota2_offset_v)
    q = np.zeros(np.shape(vinp), dtype=np.int64)
    decisions = np.zeros(np.shape(vinp) + (N_FINE,), dtype=np.int64)
    for cycle in range(N_FINE):
        # ph1: decision on y2 + y1, int2 samples y1
        q = quantizer_decision(blocks, y1, y2, q)
        decisions[..., cycle] = q
        # ph2: int1 takes Vin - DAC(q), int2 takes the sampled y1
        step1 = np.where(q == 1, residue_high, residue_low) + offset1
        y1_next = leak1 * y1 + gain1 * step1
        y2_next = leak2 * y2 + gain2 * G2 * (y1 + blocks.ota2_offset_v)
        y1 = np.clip(y1 + settle1 * (y1_next - y1), -blocks.ota1_swing_v, blocks.ota1_swing_v)
        y2 = np.clip(y2 + settle2 * (y2_next - y2), -blocks.ota2_swing_v, blocks.ota2_swing_v)
    return decisions


# DECIMATION (rtl/zoom_ctrl.sv)
def coi_accumulate(decisions):
    # acc2 takes acc1 before acc1 takes the cycle's decision
    acc1 = np.zeros(decisions.shape[:-1], dtype=np.int64)
    acc2 = np.zeros(decisions.shape[:-1], dtype=np.int64)
    for cycle in range(decisions.shape[-1]):
        acc2 = acc2 + acc1
        acc1 = acc1 + decisions[..., cycle]
    return acc1, acc2


def conversion_value_q2(k, acc2):
    # quarter LSB before the offset: 4*2048*(k-1) + round(acc2 * RECIP / 2^20) - 131072
    fraction = (np.asarray(acc2, dtype=np.int64) * RECIP + (1 << (RSH - 1))) >> RSH
    return 4 * 2048 * (np.asarray(k, dtype=np.int64) - 1) + fraction - 131072


def saturate20(value):
    return np.clip(value, -524288, 524287)


def output_code(value_q2, offset_q2, k=None, acc1=None):
    # round half up to whole LSB (arithmetic shift), then 16-bit saturation
    code = np.clip((np.asarray(value_q2, dtype=np.int64) - offset_q2 + 2) >> 2, -32768, 32767)
    if k is not None:
        # past the top of the fine range the loop overloads: at k = 30, every decision 1 but the first is full scale
        code = np.where((np.asarray(k) == 30) & (np.asarray(acc1) >= N_FINE - 1), 32767, code)
    return code


# CONVERSIONS
def differential_pins(vin):
    vin = np.asarray(vin, dtype=float)
    return INPUT_CM + vin / 2, INPUT_CM - vin / 2


def convert_value_q2(blocks, vinp, vinn, k=None, calibrating=False):
    if calibrating:
        coarse = np.full(np.shape(vinp), K_CAL, dtype=np.int64)
    elif k is not None:
        coarse = np.full(np.shape(vinp), k, dtype=np.int64)
    else:
        coarse = clamped_coarse(coarse_search(blocks, vinp, vinn))
    acc1, acc2 = coi_accumulate(fine_decisions(blocks, vinp, vinn, coarse))
    return conversion_value_q2(coarse, acc2), coarse, acc1, acc2


def calibration_offset_q2(blocks):
    # pins open, both buses at VREF/2; k forced to 16; the value (shift included) is stored saturated
    cm = np.array([CAL_CM])
    value, _, _, _ = convert_value_q2(blocks, cm, cm, calibrating=True)
    return int(saturate20(value)[0])


def convert(blocks, vin, offset_q2, k=None):
    vinp, vinn = differential_pins(vin)
    value, coarse, acc1, acc2 = convert_value_q2(blocks, vinp, vinn, k=k)
    return output_code(value, offset_q2, coarse, acc1), coarse, acc2


def ideal_code(vin):
    return np.clip(np.round(np.asarray(vin) / LSB), -32768, 32767).astype(np.int64)


# FIGURES
def larger_magnitude(*values):
    return max(values, key=abs)


def largest_magnitude(values):
    return float(np.max(np.abs(values)))


def offset_after_calibration_uv(blocks, offset_q2, k):
    # 0 V with the coarse code forced, in quarter LSB before the final rounding
    vinp, vinn = differential_pins(np.array([0.0]))
    value, _, _, _ = convert_value_q2(blocks, vinp, vinn, k=k)
    return float((value[0] - offset_q2) / 4 * LSB * 1e6)


def inl_sweep(blocks, offset_q2, points=2201, span=1.1):
    vin = np.linspace(-span, span, points)
    code, coarse, acc2 = convert(blocks, vin, offset_q2)
    error = code - vin / LSB
    # end-point line
    line = error[0] + (error[-1] - error[0]) * (vin - vin[0]) / (vin[-1] - vin[0])
    return vin, error - line, coarse, acc2


def inl_lsb(blocks, offset_q2, points=2201):
    _, inl, _, _ = inl_sweep(blocks, offset_q2, points)
    return largest_magnitude(inl)


def extreme_fraction(acc2):
    m = np.asarray(acc2) / DEN
    return float(m.min()), float(m.max())


# NOISE (an estimate: ngspice has no periodic noise analysis)
def coi_noise_gain():
    # rms gain of the CoI weights (N-1-j)/DEN from one cycle's input-referred noise to the result
    weights = np.arange(N_FINE - 1, -1, -1) / DEN
    return float(np.sqrt(np.sum(weights ** 2)))


def sampled_ktc_v2(blocks):
    # kT/C on each side, in ph1 (sampling) and in ph2 (transfer): 4 kT/C differential
    kelvin = blocks.temperature_c + 273.15
    c_sample = top_plate_mean(blocks)
    return 4 * BOLTZMANN * kelvin / c_sample


def ota1_sampled_v2(blocks):
    # white input density through the ph2 loop: S pi GBW / (2 beta), referred to the input by Ci1 / Cs
    ci = integrating_cap(blocks)
    c_in = ota1_input_side(blocks)
    c_signal = (sum(blocks.cdac_p) + sum(blocks.cdac_n)) / 2
    beta = ci / (ci + c_in)
    return blocks.ota1_noise_v2_hz * math.pi * blocks.ota1_gbw_hz / (2 * beta) * (ci / c_signal) ** 2


def thermal_noise_uv(blocks):
    return coi_noise_gain() * math.sqrt(sampled_ktc_v2(blocks) + ota1_sampled_v2(blocks)) * 1e6


def model_figures(blocks, inl_points=2201):
    offset_q2 = calibration_offset_q2(blocks)
    offset_k15 = offset_after_calibration_uv(blocks, offset_q2, 15)
    offset_k16 = offset_after_calibration_uv(blocks, offset_q2, 16)
    vin, inl, _, acc2 = inl_sweep(blocks, offset_q2, inl_points)
    m_low, m_high = extreme_fraction(acc2)
    return {"offset_q2": offset_q2, "offset_k15_uv": offset_k15, "offset_k16_uv": offset_k16,
            "offset_cal_uv": larger_magnitude(offset_k15, offset_k16), "inl_lsb": largest_magnitude(inl),
            "m_min": m_low, "m_max": m_high, "noise_uv": thermal_noise_uv(blocks),
            "inl_vin": vin, "inl_curve": inl}
