# ==============================================================================
# test_model_core.py : bandgap core equations and the figures taken from them
# ==============================================================================

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from core import (CODES, MID_CODE, AmpPoint, Core, Extra, MirrorPoint, ModelError,  # noqa: E402
                  ResistorLaw, box_tempco, nominal_draw, solve, trim, vref_curves, worst_error)
from pnp import BOLTZMANN_OVER_Q, ZERO_CELSIUS, PnpLaw  # noqa: E402

IDEAL = PnpLaw(saturation_current=1e-18, energy_gap=1.2, xti=3.0, emission=1.0, tnf1=0.0,
               tnf2=0.0, knee_current=1e3, tikf1=0.0, reverse_early=1e9, beta=1e6, xtb=0.0,
               leakage_current=1e-40, leakage_emission=2.0, emitter_resistance=0.0,
               base_resistance=0.0)
R1 = 1e5
R3 = 5e6
BASE = 6e5
STEP = 1e4
CELSIUS = np.array([-40.0, 27.0, 125.0])


def ideal_mirror():
    gate = np.linspace(0.0, 1.5, 601)
    current = 1e-6 * np.exp(-(gate - 0.5) / 0.05)
    flat = np.array([current, current, current])
    return MirrorPoint(gate=gate, base=flat, top_lifted=current, a_lifted=flat,
                       m3_shifted=current * 1.005, va=0.7, vtop=1.27)


def ideal_amp(offset=0.0):
    gate = np.array([0.2, 0.6, 1.0])
    return AmpPoint(gate=gate, offset=np.full(3, offset), shifted_gate=gate,
                    shifted_offset=np.full(3, offset + 3e-5), load_step=1e-4)


def ideal_core(offset=0.0):
    taps = [ResistorLaw(BASE + STEP * code, 0.0, 0.0) for code in range(CODES)]
    return Core(pnp=IDEAL, r1=ResistorLaw(R1, 0.0, 0.0), taps=taps, r3=ResistorLaw(R3, 0.0, 0.0),
                celsius=CELSIUS, mirror=[ideal_mirror() for _ in CELSIUS],
                amp=[ideal_amp(offset) for _ in CELSIUS])


def by_hand(celsius, code):
    """The same equations, solved one at a time with scipy."""
    def junction(current):
        return IDEAL.emitter_voltage(current, celsius)[()]

    current = brentq(lambda i: junction(i) - junction(i / 8) - i * R1, 1e-8, 1e-5, xtol=1e-18)
    emitter = brentq(lambda e: junction(e) - (current - e) * R3, 1e-12, current, xtol=1e-18)
    return junction(emitter) + current * (BASE + STEP * code)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("index", range(len(CELSIUS)))
def test_vref_matches_the_equations_solved_by_hand(index):
    result = solve(ideal_core(), index)
    for code in (0, MID_CODE, CODES - 1):
        assert result["vref"][0, code] == pytest.approx(by_hand(CELSIUS[index], code), abs=1e-6)


def test_core_current_is_vt_ln8_over_r1():
    result = solve(ideal_core(), 1)
    vt = BOLTZMANN_OVER_Q * (27.0 + ZERO_CELSIUS)
    assert result["i1"][0] == pytest.approx(vt * np.log(8) / R1, rel=1e-5)


def test_vref_rises_with_the_code():
    vref = solve(ideal_core(), 1)["vref"][0]
    assert np.all(np.diff(vref) > 0)


def test_b_above_a_raises_vref_by_the_tap_over_r1():
    plain = solve(ideal_core(), 1)["vref"][0, MID_CODE]
    offset = solve(ideal_core(offset=1e-3), 1)["vref"][0, MID_CODE]
    ratio = (BASE + STEP * MID_CODE) / R1
    assert (offset - plain) == pytest.approx(1e-3 * ratio, rel=0.1)


def test_series_offset_and_amplifier_offset_move_vref_alike():
    core = ideal_core()
    through_amp = solve(ideal_core(offset=2e-4), 1)["vref"][0, MID_CODE]
    through_extra = solve(core, 1, extra=Extra(offset=2e-4))["vref"][0, MID_CODE]
    assert through_extra == pytest.approx(through_amp, abs=1e-9)


def test_flat_resistors_change_the_current_and_not_the_ratio():
    core = ideal_core()
    warm = replace(core, r1=ResistorLaw(R1, -1.47e-3, 0.0))
    hot_plain = solve(core, 2)["i1"][0]
    hot_warm = solve(warm, 2)["i1"][0]
    assert hot_warm / hot_plain == pytest.approx(1 / (1 - 1.47e-3 * 100), rel=1e-3)


def test_nominal_draw_gives_the_nominal_part():
    core = ideal_core()
    assert np.array_equal(solve(core, 1, nominal_draw(3))["vref"][0], solve(core, 1)["vref"][0])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("model, circuit", [([1.2005, 1.1985], [1.2, 1.2]),
                                            ([1.1985, 1.2005], [1.2, 1.2])])
def test_worst_error_is_the_largest_magnitude_in_either_order(model, circuit):
    assert worst_error(model, circuit) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("model, circuit", [([1.2, 1.2], [1.2]), ([1.2, np.nan], [1.2, 1.2]), ([], [])])
def test_worst_error_refuses_bad_curves(model, circuit):
    with pytest.raises(ModelError):
        worst_error(model, circuit)


def test_box_tempco_known_answer():
    celsius = np.array([-40.0, 42.5, 125.0])
    curve = np.array([1.2, 1.2005, 1.2])
    expected = 0.5e-3 / (np.mean(curve) * 165) * 1e6
    assert box_tempco(curve, celsius) == pytest.approx(expected)


@pytest.mark.parametrize("low, high, best", [(1.1990, 1.2015, 0), (1.1985, 1.2005, 1)])
def test_trim_picks_the_code_nearest_1v2_on_either_side(low, high, best):
    celsius = np.array([-40.0, 27.0, 125.0])
    curves = np.zeros((3, 1, CODES)) + 1.3
    curves[:, 0, 0] = low
    curves[:, 0, 1] = high
    code, error, trimmed = trim(curves, celsius)
    assert code[0] == best
    assert error[0] == pytest.approx((low, high)[best] - 1.2)
    assert trimmed.shape == (1, 3)


def test_trim_needs_a_27c_point():
    with pytest.raises(ModelError):
        trim(np.zeros((2, 1, CODES)), np.array([-40.0, 125.0]))


def test_sample_curves_have_one_row_per_sample():
    curves = vref_curves(ideal_core(), nominal_draw(4))
    assert curves.shape == (len(CELSIUS), 4, CODES)
