# ==============================================================================
# test_model_laws.py : PNP and resistor laws of the model, and their fits
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from core import ModelError, ResistorLaw, fit_resistor  # noqa: E402
from pnp import (BOLTZMANN_OVER_Q, REFERENCE_CELSIUS, ZERO_CELSIUS, FitError, PnpLaw,  # noqa: E402
                 fit_law, voltage_error)

# Ideal junction: no knee, no reverse Early voltage, no leakage, no resistance
IDEAL = PnpLaw(saturation_current=1e-18, energy_gap=1.2, xti=3.0, emission=1.0, tnf1=0.0,
               tnf2=0.0, knee_current=1e3, tikf1=0.0, reverse_early=1e9, beta=1e6, xtb=0.0,
               leakage_current=1e-40, leakage_emission=2.0, emitter_resistance=0.0,
               base_resistance=0.0)

# A made-up part with every term in use
PART = PnpLaw(saturation_current=2e-18, energy_gap=1.15, xti=2.5, emission=1.01, tnf1=3e-6,
              tnf2=-5e-7, knee_current=2e-5, tikf1=-3e-3, reverse_early=5.0, beta=25.0,
              xtb=2.0, leakage_current=5e-17, leakage_emission=1.7, emitter_resistance=150.0,
              base_resistance=250.0)


def thermal(celsius):
    return BOLTZMANN_OVER_Q * (celsius + ZERO_CELSIUS)


# ------------------------------------------------------------------------------
# PNP law
# ------------------------------------------------------------------------------
def test_delta_vbe_of_one_to_eight_is_vt_ln8():
    celsius = 27.0
    delta = IDEAL.emitter_voltage(0.5e-6, celsius) - IDEAL.emitter_voltage(0.5e-6 / 8, celsius)
    assert delta == pytest.approx(thermal(celsius) * np.log(8), abs=2e-6)


def test_emitter_voltage_follows_the_saturation_current_law_at_125c():
    celsius = 125.0
    ratio = (celsius + ZERO_CELSIUS) / (REFERENCE_CELSIUS + ZERO_CELSIUS)
    saturation = 1e-18 * ratio**3.0 * np.exp((ratio - 1) * 1.2 / thermal(celsius))
    expected = thermal(celsius) * np.log(1e-6 / saturation + 1)
    assert IDEAL.emitter_voltage(1e-6, celsius) == pytest.approx(expected, abs=1e-6)


def test_emitter_voltage_falls_with_temperature_and_rises_with_current():
    cold, hot = PART.emitter_voltage(0.5e-6, -40.0), PART.emitter_voltage(0.5e-6, 125.0)
    assert cold > hot + 0.2
    assert PART.emitter_voltage(1e-6, 27.0) > PART.emitter_voltage(0.5e-6, 27.0)


def test_knee_raises_the_emitter_voltage_at_high_current():
    without_knee = PnpLaw(**{**PART.describe(), "knee_current": 1e3})
    low = PART.emitter_voltage(1e-8, 27.0) - without_knee.emitter_voltage(1e-8, 27.0)
    high = PART.emitter_voltage(1e-5, 27.0) - without_knee.emitter_voltage(1e-5, 27.0)
    assert abs(low) < 3e-5
    assert high > 1e-3


def test_emitter_voltage_refuses_no_current():
    with pytest.raises(FitError):
        PART.emitter_voltage(np.array([1e-6, 0.0]), 27.0)


def sweep(law, temperatures=(-40.0, 0.0, 27.0, 80.0, 125.0)):
    """Terminal voltage and currents as the PNP deck writes them."""
    rows = []
    for celsius in temperatures:
        vbe = np.linspace(0.25, 1.0, 151)
        collector, base = law.currents(vbe, celsius)
        voltage = vbe + (collector + base) * law.emitter_resistance + base * law.base_resistance
        rows.append(np.column_stack([np.full_like(vbe, celsius), voltage, collector + base,
                                     collector, base]))
    return np.vstack(rows).T


def test_fit_recovers_every_term_of_a_known_part():
    celsius, voltage, emitter, collector, base = sweep(PART)
    law, residual = fit_law(celsius, voltage, emitter, collector, base)
    assert residual < 1e-6
    assert law.energy_gap == pytest.approx(1.15, abs=1e-3)
    assert law.xti == pytest.approx(2.5, abs=0.02)
    assert law.emission == pytest.approx(1.01, abs=1e-4)
    assert law.tnf2 == pytest.approx(-5e-7, rel=0.05)
    assert law.knee_current == pytest.approx(2e-5, rel=0.02)
    assert law.tikf1 == pytest.approx(-3e-3, rel=0.05)
    assert law.beta == pytest.approx(25.0, rel=0.01)
    assert law.emitter_resistance == pytest.approx(150.0, rel=0.05)
    assert voltage_error(law, celsius, voltage, emitter) < 1e-6


def test_fit_fails_with_too_few_points():
    celsius, voltage, emitter, collector, base = sweep(PART, temperatures=(27.0,))
    with pytest.raises(FitError):
        fit_law(celsius[:20], voltage[:20], emitter[:20], collector[:20], base[:20])


def test_fit_fails_with_one_temperature():
    celsius, voltage, emitter, collector, base = sweep(PART, temperatures=(27.0,))
    with pytest.raises(FitError):
        fit_law(celsius, voltage, emitter, collector, base)


# ------------------------------------------------------------------------------
# Resistor law
# ------------------------------------------------------------------------------
def test_resistor_fit_recovers_the_kit_coefficient():
    celsius = np.array([-40.0, -10.0, 27.0, 80.0, 125.0])
    truth = ResistorLaw(1e5, -1.47e-3, 2.7e-6)
    law, worst = fit_resistor(celsius, truth.value(celsius))
    assert law.r25 == pytest.approx(1e5, rel=1e-9)
    assert law.tc1 == pytest.approx(-1.47e-3, rel=1e-6)
    assert law.tc2 == pytest.approx(2.7e-6, rel=1e-6)
    assert worst < 1e-9
    assert law.value(125.0) < law.value(-40.0)


def test_resistor_shift_moves_only_the_coefficient():
    law = ResistorLaw(1e5, -1.47e-3, 2.7e-6).shifted(tc1=-1e-3)
    assert law.value(25.0) == pytest.approx(1e5)
    assert law.value(125.0) == pytest.approx(1e5 * (1 - 2.47e-3 * 100 + 2.7e-6 * 1e4))


@pytest.mark.parametrize("ohms", [[1e5, 9e4], [1e5, -9e4, 8e4], [1e5, np.nan, 8e4]])
def test_resistor_fit_refuses_bad_values(ohms):
    with pytest.raises(ModelError):
        fit_resistor(np.linspace(-40, 125, len(ohms)), ohms)
