# ==============================================================================
# pnp.py : substrate PNP law and its fit
# ==============================================================================
"""Gummel-Poon DC law of one pnp_05v5 unit with base and collector grounded.

The law follows ngspice's BJT model term by term:

    IS(T)  = IS (T/T0)^XTI exp((T/T0 - 1) EG/VT)
    NF(T)  = NF (1 + TNF1 dT + TNF2 dT^2)
    IKF(T) = IKF (1 + TIKF1 dT)
    BF(T)  = BF (T/T0)^XTB
    ISE(T) = ISE exp(((T/T0 - 1) EG/VT + XTI ln(T/T0))/NE) / (T/T0)^XTB

    cbe = IS(T) (exp(vbe/(NF(T) VT)) - 1)
    qb  = (1 + sqrt(1 + 4 cbe/IKF(T))) / (2 (1 - vbe/VAR))
    IC  = cbe/qb
    IB  = cbe/BF(T) + ISE(T) (exp(vbe/(NE VT)) - 1) + GMIN vbe
    VEB = vbe + IE RE + IB RB

Every parameter is fitted to the block simulation of one unit; none is read
from the kit's card.
"""

from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
GMIN = 1e-12

# Referred to 30 C, the card's own reference, so that the fitted temperature
# terms compare with the card one to one
REFERENCE_CELSIUS = 30.0


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + ZERO_CELSIUS)


class FitError(Exception):
    pass


@dataclass(frozen=True)
class PnpLaw:
    saturation_current: float
    energy_gap: float
    xti: float
    emission: float
    tnf1: float
    tnf2: float
    knee_current: float
    tikf1: float
    reverse_early: float
    beta: float
    xtb: float
    leakage_current: float
    leakage_emission: float
    emitter_resistance: float
    base_resistance: float

    # --------------------------------------------------------------------------
    # Currents from the internal junction voltage
    # --------------------------------------------------------------------------
    def currents(self, vbe, celsius, is_shift=0.0, bf_shift=0.0):
        """Collector and base current of one unit at internal voltage vbe.

        is_shift and bf_shift are a unit's relative mismatch of IS and BF; as
        on the kit's card, the IS draw also scales XTI and the BF draw scales
        ISE the other way.
        """
        vbe = np.asarray(vbe, dtype=float)
        kelvin = np.asarray(celsius, dtype=float) + ZERO_CELSIUS
        reference = REFERENCE_CELSIUS + ZERO_CELSIUS
        ratio = kelvin / reference
        delta = kelvin - reference
        vt = BOLTZMANN_OVER_Q * kelvin

        factlog = (ratio - 1) * self.energy_gap / vt + self.xti * (1 + is_shift) * np.log(ratio)
        saturation = self.saturation_current * (1 + is_shift) * np.exp(factlog)
        beta_factor = ratio ** self.xtb
        beta = self.beta * (1 + bf_shift) * beta_factor
        leakage = (self.leakage_current * (1 - bf_shift)
                   * np.exp(factlog / self.leakage_emission) / beta_factor)
        emission = self.emission * (1 + self.tnf1 * delta + self.tnf2 * delta**2)
        knee = self.knee_current * (1 + self.tikf1 * delta)

        cbe = saturation * np.expm1(vbe / (emission * vt))
        cben = leakage * np.expm1(vbe / (self.leakage_emission * vt)) + GMIN * vbe
        q1 = 1 / (1 - vbe / self.reverse_early)
        qb = q1 * (1 + np.sqrt(1 + 4 * cbe / knee)) / 2
        return cbe / qb, cbe / beta + cben

    # --------------------------------------------------------------------------
    # Emitter voltage from the emitter current
    # --------------------------------------------------------------------------
    def emitter_voltage(self, emitter_current, celsius, is_shift=0.0, bf_shift=0.0):
        """VEB of one unit that carries emitter_current, by Newton on ln(IE)."""
        target = np.asarray(emitter_current, dtype=float)
        if np.any(~(target > 0)):
            raise FitError("emitter current must be positive")
        vt = thermal_voltage(celsius)
        vbe = self.emission * vt * np.log(target / self.saturation_current)
        vbe = np.broadcast_to(vbe, np.broadcast(target, vt, is_shift, bf_shift).shape).copy()
        step = 1e-6
        for _ in range(60):
            ic, ib = self.currents(vbe, celsius, is_shift, bf_shift)
            ic2, ib2 = self.currents(vbe + step, celsius, is_shift, bf_shift)
            error = np.log(ic + ib) - np.log(target)
            slope = (np.log(ic2 + ib2) - np.log(ic + ib)) / step
            move = np.clip(error / slope, -0.1, 0.1)
            vbe = vbe - move
            if np.max(np.abs(move)) < 1e-10:
                break
        else:
            raise FitError("emitter voltage did not converge")
        ic, ib = self.currents(vbe, celsius, is_shift, bf_shift)
        return vbe + (ic + ib) * self.emitter_resistance + ib * self.base_resistance

    def describe(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# Logarithms for the currents and BF, so the steps stay on scale.
LOGARITHMIC = ("saturation_current", "knee_current", "beta", "leakage_current")
BOUNDS = {
    "saturation_current": (1e-24, 1e-12),
    "energy_gap": (0.5, 1.6),
    "xti": (-10.0, 15.0),
    "emission": (0.9, 1.3),
    "tnf1": (-1e-3, 1e-3),
    "tnf2": (-1e-5, 1e-5),
    "knee_current": (1e-7, 1.0),
    "tikf1": (-2e-2, 2e-2),
    "reverse_early": (0.5, 1e4),
    "beta": (1.0, 1e4),
    "xtb": (-5.0, 10.0),
    "leakage_current": (1e-30, 1e-9),
    "leakage_emission": (1.0, 4.0),
    "emitter_resistance": (0.0, 1e5),
    "base_resistance": (0.0, 1e5),
}
NAMES = [field.name for field in fields(PnpLaw)]


def _to_vector(law):
    return np.array([np.log(getattr(law, name)) if name in LOGARITHMIC else getattr(law, name)
                     for name in NAMES])


def _from_vector(vector):
    return PnpLaw(**{name: float(np.exp(value)) if name in LOGARITHMIC else float(value)
                     for name, value in zip(NAMES, vector)})


def _bounds():
    low, high = [], []
    for name in NAMES:
        lower, upper = BOUNDS[name]
        if name in LOGARITHMIC:
            lower, upper = np.log(lower), np.log(upper)
        low.append(lower)
        high.append(upper)
    return np.array(low), np.array(high)


def starting_law(celsius, voltage, collector, base):
    """A first guess from the points nearest the reference temperature."""
    nearest = np.abs(celsius - REFERENCE_CELSIUS) == np.min(np.abs(celsius - REFERENCE_CELSIUS))
    middle = nearest & (collector > 1e-8) & (collector < 1e-6)
    if np.count_nonzero(middle) < 3:
        raise FitError("too few points between 10 nA and 1 uA near the reference temperature")
    vt = float(thermal_voltage(celsius[middle][0]))
    slope, intercept = np.polyfit(voltage[middle], np.log(collector[middle]), 1)
    emission = float(np.clip(1 / (slope * vt), 0.95, 1.2))
    saturation = float(np.exp(intercept))
    beta = float(np.median(collector[middle] / base[middle]))
    return PnpLaw(
        saturation_current=saturation, energy_gap=1.12, xti=3.0, emission=emission,
        tnf1=0.0, tnf2=0.0, knee_current=1e-4, tikf1=0.0, reverse_early=100.0,
        beta=beta, xtb=1.5, leakage_current=saturation * 10, leakage_emission=1.5,
        emitter_resistance=10.0, base_resistance=10.0)


def fit_law(celsius, voltage, emitter, collector, base, low=1e-9, high=1e-4, base_weight=0.3):
    """Least-squares fit of the whole law to one unit's swept currents.

    Residuals are the logarithmic errors of IC and IB at the internal voltage
    that the measured currents leave across RE and RB.
    """
    celsius, voltage, emitter, collector, base = (np.asarray(x, dtype=float) for x in
                                                  (celsius, voltage, emitter, collector, base))
    used = (emitter > low) & (emitter < high) & (collector > 0) & (base > 0)
    if np.count_nonzero(used) < 3 * len(NAMES):
        raise FitError(f"only {np.count_nonzero(used)} usable PNP points")
    if len(np.unique(celsius[used])) < 4:
        raise FitError("PNP points at fewer than four temperatures")
    celsius, voltage, emitter, collector, base = (x[used] for x in
                                                  (celsius, voltage, emitter, collector, base))

    def residuals(vector):
        law = _from_vector(vector)
        vbe = voltage - emitter * law.emitter_resistance - base * law.base_resistance
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            ic, ib = law.currents(vbe, celsius)
            result = np.concatenate([np.log(ic / collector), base_weight * np.log(ib / base)])
        return np.where(np.isfinite(result), result, 10.0)

    start = starting_law(celsius, voltage, collector, base)
    low_bound, high_bound = _bounds()
    vector = np.clip(_to_vector(start), low_bound + 1e-12, high_bound - 1e-12)
    solution = least_squares(residuals, vector, bounds=(low_bound, high_bound),
                             x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=4000)
    law = _from_vector(solution.x)
    return law, float(np.max(np.abs(solution.fun[:len(celsius)])))


def voltage_error(law, celsius, voltage, emitter, low=1e-8, high=1e-5):
    """Largest |VEB(law) - VEB(simulated)| in V over emitter currents low to high."""
    celsius, voltage, emitter = (np.asarray(x, dtype=float) for x in (celsius, voltage, emitter))
    used = (emitter > low) & (emitter < high)
    if not np.any(used):
        raise FitError("no PNP points in the checked current range")
    return float(np.max(np.abs(law.emitter_voltage(emitter[used], celsius[used]) - voltage[used])))
