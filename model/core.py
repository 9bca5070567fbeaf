# ==============================================================================
# core.py : bandgap core equations
# ==============================================================================
"""VREF of the Rufref core from its fitted blocks.

    I2 = m2 I1,  I3 = m3 I1              mirror ratios at the drains' levels
    V(B) - V(A) = Vos                    amplifier offset at its output level
    V(A) = VEB1(I1),  V(B) = VEB2(I2/8) + I2 R1(T)
    so  I2 R1(T) = dVBE - Vos            with dVBE = VEB1(I1) - VEB2(I2/8)
    VC = VEB3(I3 - VC/R3(T))             R3 across Q3
    VREF(k) = VC + I3 Rtap(k, T)         tap share of the string, code k

Every function works on arrays of mismatch samples at one temperature point.
"""

from dataclasses import dataclass

import numpy as np

CODES = 32
MID_CODE = 16
TARGET_VOLTS = 1.2

# Kit's documented res_xhigh_po body coefficient about 25 C, and the
# combined library's tc1 at 2 kohm/sq, for the sensitivity cases
KIT_TC1 = -1.47e-3
KIT_TC2 = 2.7e-6
COMBINED_TC1 = -2.47e-3


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class ResistorLaw:
    """R(T) = R25 (1 + tc1 (T - 25) + tc2 (T - 25)^2)."""
    r25: float
    tc1: float
    tc2: float

    def value(self, celsius):
        delta = np.asarray(celsius, dtype=float) - 25.0
        return self.r25 * (1 + self.tc1 * delta + self.tc2 * delta**2)

    def shifted(self, tc1=0.0, tc2=0.0):
        return ResistorLaw(self.r25, self.tc1 + tc1, self.tc2 + tc2)


def fit_resistor(celsius, ohms):
    celsius = np.asarray(celsius, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if len(celsius) < 3 or len(celsius) != len(ohms):
        raise ModelError("a resistor law needs three or more temperatures")
    if np.any(~(ohms > 0)):
        raise ModelError("a measured resistance is not positive")
    delta = celsius - 25.0
    tc2, tc1, r25 = np.polyfit(delta, ohms, 2)
    law = ResistorLaw(float(r25), float(tc1 / r25), float(tc2 / r25))
    worst = float(np.max(np.abs(law.value(celsius) / ohms - 1)))
    return law, worst


# ------------------------------------------------------------------------------
# Mirror and amplifier, tabulated at each temperature point
# ------------------------------------------------------------------------------
@dataclass
class MirrorPoint:
    """One temperature's gate sweep of the mirror copies in model_mirror.sp."""
    gate: np.ndarray            # ascending
    base: np.ndarray            # (3, n) currents into A, B, TOP
    top_lifted: np.ndarray      # TOP current with TOP 0.1 V higher
    a_lifted: np.ndarray        # (3, n) with A and B 0.1 V higher
    m3_shifted: np.ndarray      # TOP current with M3's threshold 1 mV up
    va: float
    vtop: float
    lift: float = 0.1
    vt_step: float = 1e-3

    @property
    def lowest(self):
        # A core at under 10 nA is far below any operating point
        return max(float(np.min(self.base[0])) * 1.001, 1e-8)

    @property
    def highest(self):
        return float(np.max(self.base[0])) * 0.999

    def gate_for(self, current):
        """Gate voltage at which M1 passes current (M1's current falls as the gate rises)."""
        log_current = np.log(self.base[0])
        low, high = log_current[-1], log_current[0]
        wanted = np.log(current)
        if np.any(wanted < low) or np.any(wanted > high):
            raise ModelError("core current outside the mirror sweep")
        return np.interp(wanted, log_current[::-1], self.gate[::-1])

    def at(self, series, gate):
        return np.interp(gate, self.gate, series)

    def ratios(self, gate, va, vtop):
        """m2, m3 and M3's relative current change per volt of threshold."""
        i1, i2, i3 = (self.at(series, gate) for series in self.base)
        m2 = i2 / i1
        m3 = i3 / i1
        i1a, i2a, i3a = (self.at(series, gate) for series in self.a_lifted)
        m2 = m2 + (va - self.va) * (i2a / i1a - m2) / self.lift
        m3 = (m3 + (va - self.va) * (i3a / i1a - i3 / i1) / self.lift
              + (vtop - self.vtop) * (self.at(self.top_lifted, gate) / i1 - i3 / i1) / self.lift)
        per_volt = (self.at(self.m3_shifted, gate) / i3 - 1) / self.vt_step
        return m2, m3, per_volt


@dataclass
class AmpPoint:
    """One temperature's offset against the gate line from model_amp.sp."""
    gate: np.ndarray            # ascending
    offset: np.ndarray          # V(B) - V(A)
    shifted_gate: np.ndarray
    shifted_offset: np.ndarray  # with one load device's threshold moved by load_step
    load_step: float = 1e-4

    def offset_at(self, gate):
        return np.interp(gate, self.gate, self.offset)

    def gain_at(self, gate):
        slope = np.gradient(self.offset, self.gate)
        return 1 / np.interp(gate, self.gate, slope)

    def load_share(self, gate):
        """Input offset per volt of one load device's threshold."""
        shifted = np.interp(gate, self.shifted_gate, self.shifted_offset)
        return (shifted - self.offset_at(gate)) / self.load_step


# ------------------------------------------------------------------------------
# Mismatch draw
# ------------------------------------------------------------------------------
@dataclass
class Draw:
    """Relative device errors of S samples; zeros are the nominal part."""
    q1_is: np.ndarray
    q1_bf: np.ndarray
    q2_is: np.ndarray
    q2_bf: np.ndarray
    q3_is: np.ndarray
    q3_bf: np.ndarray
    r1: np.ndarray              # relative error of R1
    taps: np.ndarray            # (S, 32) relative error of each tap's resistance to C
    r3: np.ndarray
    mirror_vt: np.ndarray       # (S, 3) threshold errors of M1, M2, M3 in V
    pair_vt: np.ndarray         # threshold difference of the pair, A side less B side
    load_vt: np.ndarray         # threshold difference of the load devices

    @property
    def size(self):
        return len(self.r1)


def nominal_draw(size=1):
    zero = np.zeros(size)
    return Draw(zero, zero, zero, zero, zero, zero, zero, np.zeros((size, CODES)), zero,
                np.zeros((size, 3)), zero, zero)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
@dataclass
class Core:
    pnp: object                 # PnpLaw
    r1: ResistorLaw
    taps: list                  # ResistorLaw from tap k to C, codes 0 to 31
    r3: ResistorLaw
    celsius: np.ndarray         # temperature points of the tables
    mirror: list                # MirrorPoint per temperature point
    amp: list                   # AmpPoint per temperature point
    q1_units: int = 1
    q2_units: int = 8
    q3_units: int = 1
    tc1_shift: float = 0.0
    tc2_shift: float = 0.0

    def resistors(self, celsius):
        r1 = self.r1.shifted(self.tc1_shift, self.tc2_shift).value(celsius)
        taps = np.array([tap.shifted(self.tc1_shift, self.tc2_shift).value(celsius) for tap in self.taps])
        r3 = self.r3.shifted(self.tc1_shift, self.tc2_shift).value(celsius)
        return r1, taps, r3


@dataclass
class Extra:
    """Small signals added to the core, for the noise gains."""
    offset: float = 0.0         # in series with the amplifier input
    into_a: float = 0.0         # current into A
    into_b: float = 0.0
    into_top: float = 0.0
    into_c: float = 0.0
    q1_volts: float = 0.0       # in series with Q1's emitter
    q2_volts: float = 0.0
    q3_volts: float = 0.0
    tap_volts: float = 0.0      # in series between C and the tap


def _bisect(function, low, high, size, steps=60):
    """Root of an increasing function between low and high, on a log scale, per sample."""
    low = np.log(np.broadcast_to(low, (size,))).astype(float)
    high = np.log(np.broadcast_to(high, (size,))).astype(float)
    if np.any(function(np.exp(low)) >= 0) or np.any(function(np.exp(high)) <= 0):
        raise ModelError("no root in the bracket: the core has no operating point there")
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(np.exp(middle)) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.exp((low + high) / 2)


def solve(core, index, draw=None, extra=None, passes=3):
    """Node levels and VREF at every code at temperature point index."""
    draw = draw if draw is not None else nominal_draw()
    extra = extra if extra is not None else Extra()
    celsius = float(core.celsius[index])
    mirror = core.mirror[index]
    amp = core.amp[index]
    r1, taps, r3 = core.resistors(celsius)
    r1 = r1 * (1 + draw.r1)
    taps = taps[np.newaxis, :] * (1 + draw.taps)
    r3 = r3 * (1 + draw.r3)
    size = draw.size
    pnp = core.pnp

    va = np.full(size, mirror.va)
    vtop = np.full(size, mirror.vtop)
    for _ in range(passes):
        def levels(i1):
            gate = mirror.gate_for(i1)
            m2, m3, per_volt = mirror.ratios(gate, va, vtop)
            m2 = m2 * (1 + per_volt * (draw.mirror_vt[:, 1] - draw.mirror_vt[:, 0]))
            m3 = m3 * (1 + per_volt * (draw.mirror_vt[:, 2] - draw.mirror_vt[:, 0]))
            i2 = m2 * i1 + extra.into_b
            v_a = pnp.emitter_voltage((i1 + extra.into_a) / core.q1_units, celsius,
                                      draw.q1_is, draw.q1_bf) + extra.q1_volts
            v_b = (pnp.emitter_voltage(i2 / core.q2_units, celsius, draw.q2_is, draw.q2_bf)
                   + extra.q2_volts + i2 * r1)
            offset = (amp.offset_at(gate) + draw.pair_vt + amp.load_share(gate) * draw.load_vt
                      + extra.offset)
            return gate, m3, v_a, v_b, offset

        def unbalance(i1):
            _, _, v_a, v_b, offset = levels(i1)
            return v_b - v_a - offset

        i1 = _bisect(unbalance, mirror.lowest, mirror.highest, size)
        gate, m3, v_a, v_b, offset = levels(i1)
        i3 = m3 * i1 + extra.into_top

        def q3_balance(emitter):
            return (pnp.emitter_voltage(emitter / core.q3_units, celsius, draw.q3_is, draw.q3_bf)
                    + extra.q3_volts - (i3 + extra.into_c - emitter) * r3)

        emitter3 = _bisect(q3_balance, 1e-6 * (i3 + extra.into_c), i3 + extra.into_c, size)
        vc = (pnp.emitter_voltage(emitter3 / core.q3_units, celsius, draw.q3_is, draw.q3_bf)
              + extra.q3_volts)
        vref = vc[:, np.newaxis] + i3[:, np.newaxis] * taps + extra.tap_volts
        va = v_a
        vtop = vref[:, CODES - 1] - extra.tap_volts
    return {"i1": i1, "i3": i3, "gate": gate, "va": v_a, "vb": v_b, "vc": vc,
            "vtop": vtop, "offset": offset, "vref": vref}


# ------------------------------------------------------------------------------
# Figures over temperature
# ------------------------------------------------------------------------------
def vref_curves(core, draw=None):
    """VREF at every temperature point and code, (points, samples, codes)."""
    return np.array([solve(core, index, draw)["vref"] for index in range(len(core.celsius))])


def box_tempco(curve, celsius):
    """Box temperature coefficient in ppm/C over the last axis, as the tempco bench takes it."""
    curve = np.asarray(curve, dtype=float)
    span = float(np.max(celsius) - np.min(celsius))
    if span <= 0:
        raise ModelError("a tempco needs more than one temperature")
    return (np.max(curve, axis=-1) - np.min(curve, axis=-1)) / (np.mean(curve, axis=-1) * span) * 1e6


def trim(curves, celsius, trim_celsius=27.0):
    """Best code at trim_celsius, its error there, and the trimmed curve.

    curves is (points, samples, codes); returns code (samples), error in V
    (samples) and curve (samples, points).
    """
    celsius = np.asarray(celsius, dtype=float)
    where = np.flatnonzero(np.isclose(celsius, trim_celsius))
    if len(where) != 1:
        raise ModelError(f"no temperature point at {trim_celsius} C for the trim")
    at_trim = curves[where[0]]
    code = np.argmin(np.abs(at_trim - TARGET_VOLTS), axis=1)
    samples = np.arange(curves.shape[1])
    error = at_trim[samples, code] - TARGET_VOLTS
    curve = curves[:, samples, code].T
    return code, error, curve


def worst_error(model_curve, circuit_curve):
    """Largest |model - circuit| over the points, in V."""
    model_curve = np.asarray(model_curve, dtype=float)
    circuit_curve = np.asarray(circuit_curve, dtype=float)
    if model_curve.shape != circuit_curve.shape or model_curve.size == 0:
        raise ModelError("model and circuit curves differ in length")
    if not np.all(np.isfinite(model_curve)) or not np.all(np.isfinite(circuit_curve)):
        raise ModelError("a curve holds a value that is not a number")
    return float(np.max(np.abs(model_curve - circuit_curve)))
