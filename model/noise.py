# ==============================================================================
# noise.py : output noise estimate from the blocks' .noise
# ==============================================================================
"""VREF noise, 10 Hz to 100 kHz, from block noise referred by the core's gains.

    S(f) = |H(f)|^2 sum_k G_k^2 S_k(f),   H(f) = 1/(1 + j f/fp)
    fp   = 1/(2 pi (Rth + Rf) C)

S_k are the amplifier's input noise with the mirror's master diode as its
load, at the model's gate line, one mirror output's current noise and one PNP
unit's emitter noise from .noise, and 4kTR of the xhigh_po bodies (R1, the
string below the tap, R3 and Rf), which ngspice leaves silent. G_k
are derivatives of the model's VREF at the mid code. Rth is the tap's source
resistance, C the filter and load capacitance that the filter's AC sweep
gives. The loop is taken as flat to 100 kHz, and the bias, start-up and mux
are left out.
"""

import numpy as np

from blocks import BlockError, read_points, read_table, require
from core import MID_CODE, Extra, ModelError, solve

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
MIRROR_SENSE = 1e6
BAND = (10.0, 100e3)
GATE_MISS_VOLTS = 5e-3
PART_FILES = ["noise_mirror.txt", "noise_q1.txt", "noise_q2.txt", "noise_q3.txt"]


def spectrum(path, column, frequency=None):
    table = read_table(path, ["frequency", column])
    if frequency is not None and not np.allclose(table["frequency"], frequency):
        raise BlockError(f"{path} has another frequency grid")
    return table["frequency"], table[column]


def gain(core, index, name, step):
    """dVREF/d(extra name) at the mid code, central difference."""
    up = solve(core, index, extra=Extra(**{name: step}))["vref"][0, MID_CODE]
    down = solve(core, index, extra=Extra(**{name: -step}))["vref"][0, MID_CODE]
    return (up - down) / (2 * step)


def estimate(corner, core):
    part_points = read_points(corner.run("noise_parts", PART_FILES))
    if len(part_points) != 1:
        raise BlockError("noise parts ran at more than one temperature")
    celsius = list(part_points)[0]
    where = np.flatnonzero(np.isclose(core.celsius, celsius))
    if len(where) != 1:
        raise ModelError(f"no model point at the noise temperature {celsius} C")
    index = int(where[0])
    levels = solve(core, index)

    # The amplifier's noise at the levels of the model's solution
    amp_points = read_points(corner.run("noise_amp", ["noise_amp.txt"],
                                        parameters={"a_level": float(levels["va"][0]),
                                                    "gate_level": float(levels["gate"][0])}))
    if list(amp_points) != list(part_points):
        raise BlockError("noise decks ran at different temperatures")
    (gate_miss,) = require(amp_points[celsius], ["gate_miss"], "noise amplifier")
    if abs(gate_miss) > GATE_MISS_VOLTS:
        raise BlockError(f"noise amplifier: gate line {gate_miss * 1000:.1f} mV from the model's level")
    frequency, amp = spectrum(corner.folder / "noise_amp.txt", "inoise_spectrum")
    filter_ohms, corner_hz, mirror_current, q1_current, q2_current, q3_current = require(
        part_points[celsius], ["filter_ohms", "corner_hz", "mirror_current", "q1_current",
                               "q2_current", "q3_current"], "noise parts")
    _, mirror = spectrum(corner.folder / "noise_mirror.txt", "onoise_spectrum", frequency)
    _, q1 = spectrum(corner.folder / "noise_q1.txt", "onoise_spectrum", frequency)
    _, q2 = spectrum(corner.folder / "noise_q2.txt", "onoise_spectrum", frequency)
    _, q3 = spectrum(corner.folder / "noise_q3.txt", "onoise_spectrum", frequency)
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise BlockError("noise sweep does not cover 10 Hz to 100 kHz")

    i1, i3, vc = levels["i1"][0], levels["i3"][0], levels["vc"][0]
    r1, taps, r3 = core.resistors(celsius)
    emitter3 = i3 - vc / r3

    # Block noise moved to the model's currents: shot noise for the units,
    # square root of the current for the mirror
    kelvin = celsius + ZERO_CELSIUS
    four_kt = 4 * BOLTZMANN * kelvin
    mirror = mirror / MIRROR_SENSE * np.sqrt(i1 / mirror_current)
    q1 = q1 * np.sqrt(q1_current / (i1 / core.q1_units)) / np.sqrt(core.q1_units)
    q2 = q2 * np.sqrt(q2_current / (i1 / core.q2_units)) / np.sqrt(core.q2_units)
    q3 = q3 * np.sqrt(q3_current / (emitter3 / core.q3_units)) / np.sqrt(core.q3_units)

    # Gains to VREF
    offset_gain = gain(core, index, "offset", 1e-4)
    current_gains = [gain(core, index, name, 1e-10) for name in ("into_a", "into_b", "into_top")]
    q1_gain = gain(core, index, "q1_volts", 1e-4)
    q2_gain = gain(core, index, "q2_volts", 1e-4)
    q3_gain = gain(core, index, "q3_volts", 1e-4)
    c_gain = gain(core, index, "into_c", 1e-10)

    # Output pole: the tap's source resistance and Rf into the filter's C
    step = emitter3 * 1e-4
    emitter_ohms = (core.pnp.emitter_voltage((emitter3 + step) / core.q3_units, celsius)
                    - core.pnp.emitter_voltage((emitter3 - step) / core.q3_units, celsius)) / (2 * step)
    source = taps[MID_CODE] + 1 / (1 / emitter_ohms + 1 / r3)
    capacitance = 1 / (2 * np.pi * corner_hz * filter_ohms)
    pole = 1 / (2 * np.pi * (source + filter_ohms) * capacitance)
    shaping = 1 / (1 + (frequency / pole) ** 2)

    flat = np.ones_like(frequency)
    densities = {
        "amplifier": offset_gain**2 * amp**2,
        "mirror": sum(g**2 for g in current_gains) * mirror**2,
        "pnp": q1_gain**2 * q1**2 + q2_gain**2 * q2**2 + q3_gain**2 * q3**2,
        "resistors": (offset_gain**2 * four_kt * r1 + four_kt * taps[MID_CODE]
                      + c_gain**2 * four_kt / r3 + four_kt * filter_ohms) * flat,
    }
    band = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    parts = {name: float(np.sqrt(np.trapezoid((density * shaping)[band], frequency[band])))
             for name, density in densities.items()}
    total = float(np.sqrt(sum(value**2 for value in parts.values())))
    return {"total": total, "parts": parts, "celsius": celsius, "pole_hz": float(pole),
            "offset_gain": float(offset_gain)}
