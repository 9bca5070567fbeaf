#!/usr/bin/env python3
# ==============================================================================
# run_model.py : model bench, block fits against the transistors
# ==============================================================================
"""Command bench `model`: block simulations, fits, and the model's figures.

Run by signoff at each corner (signoff sim signoff/rufref.toml model). Every
figure comes from this run's simulations; nothing is cached.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import BlockError, Corner, read_points, read_table, require  # noqa: E402
from core import (CODES, COMBINED_TC1, KIT_TC1, KIT_TC2, MID_CODE, TARGET_VOLTS,  # noqa: E402
                  AmpPoint, Core, MirrorPoint, ModelError, box_tempco, fit_resistor, solve, trim,
                  vref_curves, worst_error)
from mismatch import draw  # noqa: E402
from netlist import NetlistError, core_devices, kit_mismatch, mos_devices  # noqa: E402
from pnp import FitError, fit_law, voltage_error  # noqa: E402
import noise  # noqa: E402

SAMPLES = 1000
SEED = 20240
TRIM_WINDOW_MV = 5.0
MIRROR = ("xm1", "xm2", "xm3")
LOAD = ("xmla", "xmlb")
CLAMP_AMPS = 10e-12          # d2 clamp current over its least at a temperature


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------
def pnp_block(corner):
    corner.run("pnp", ["pnp.txt"])
    table = read_table(corner.folder / "pnp.txt", ["celsius", "v(emit)", "ie", "ic", "ib"])
    columns = [table[name] for name in ("celsius", "v(emit)", "ie", "ic", "ib")]
    law, _ = fit_law(*columns)
    return law, voltage_error(law, columns[0], columns[1], columns[2])


def resistor_block(corner):
    points = read_points(corner.run("resistors"))
    celsius = np.array(sorted(points))
    r1, taps, r3, q1, array = [], [], [], [], []
    for point in celsius:
        values = points[point]
        current, va, vb, ve2, vc, vtop = require(
            values, ["forced_current", "v(a)", "v(b)", "v(xcore.e2)", "v(c)", "v(top)"],
            f"resistors at {point} C")
        tap_volts = require(values, [f"v(t{code})" for code in range(CODES - 1)],
                            f"resistors at {point} C") + [vtop]
        r3_volts, r3_current = require(values, ["r3_volts", "r3_current"], f"resistors at {point} C")
        r1.append((vb - ve2) / current)
        taps.append([(volts - vc) / current for volts in tap_volts])
        r3.append(r3_volts / r3_current)
        q1.append(va)
        array.append(ve2)
    taps = np.array(taps)
    r1_law, r1_fit = fit_resistor(celsius, r1)
    tap_laws = []
    worst = r1_fit
    for code in range(CODES):
        law, fit = fit_resistor(celsius, taps[:, code])
        tap_laws.append(law)
        worst = max(worst, fit)
    r3_law, r3_fit = fit_resistor(celsius, r3)
    worst = max(worst, r3_fit)
    return {"celsius": celsius, "r1": r1_law, "taps": tap_laws, "r3": r3_law, "fit": worst,
            "current": current, "q1": np.array(q1), "array": np.array(array)}


def mirror_block(corner):
    corner.run("mirror", ["mirror.txt"])
    names = ["celsius", "v-sweep"] + [f"i({source}{copy})" for copy in range(4) for source in ("va", "vb", "vt")]
    names += ["v(a0)", "v(top0)"]
    table = read_table(corner.folder / "mirror.txt", names)
    points = {}
    for point in np.unique(table["celsius"]):
        rows = table["celsius"] == point
        gate = table["v-sweep"][rows]
        column = {name: table[name][rows] for name in names}
        usable = column["i(va0)"] > 1e-11
        if np.count_nonzero(usable) < 10 or np.any(np.diff(column["i(va0)"][usable]) >= 0):
            raise BlockError(f"mirror at {point} C: M1's current does not fall steadily with the gate")
        pick = {name: value[usable] for name, value in column.items()}
        points[float(point)] = MirrorPoint(
            gate=gate[usable],
            base=np.array([pick["i(va0)"], pick["i(vb0)"], pick["i(vt0)"]]),
            top_lifted=pick["i(vt1)"],
            a_lifted=np.array([pick["i(va2)"], pick["i(vb2)"], pick["i(vt2)"]]),
            m3_shifted=pick["i(vt3)"],
            va=float(pick["v(a0)"][0]), vtop=float(pick["v(top0)"][0]))
    return points


def solved(gate, source, vdd, d2):
    """Rows whose master diode source lies between the gate line and VDD, and
    whose first-stage output d2 lies between VSS and VDD.

    A DC sweep step can land on a false solution of the xhigh_po resistors:
    the master's source kilovolts below ground with the gate line near 0 V,
    or d2 near -0.9 V behind the zero resistor, held there by the start
    floor's follower junction on the compensation node. No real operating
    point puts either node outside those ranges.
    """
    margin = 1e-3
    return ((source >= gate - margin) & (source <= vdd + margin)
            & (d2 >= -margin) & (d2 <= vdd + margin))


def first_of_each_target(target):
    """Indices of the first row of each target value, in target order.

    The fixture sweeps each temperature up and down, so that a false solution
    met on the way, which the sweep then follows, costs the points beyond it
    in one direction only; the rows that both sweeps solve appear twice.
    """
    _, first = np.unique(target, return_index=True)
    return first


def unclamped(target, gate, clamp_current, where):
    """Rows above the highest target at which the d2 clamp conducts, in target order.

    Below that target the clamp holds d2, and the fixture's DC sweep can also
    land on a second solution there with the clamp off, so every lower row is
    left out, not only those with clamp current.
    """
    order = np.argsort(target)
    target, gate, clamp_current = target[order], gate[order], clamp_current[order]
    holding = clamp_current > np.min(clamp_current) + CLAMP_AMPS
    keep = target > np.max(target[holding]) if np.any(holding) else np.ones(len(target), bool)
    if np.count_nonzero(keep) < 5:
        raise BlockError(f"amplifier at {where}: fewer than 5 points with the d2 clamp off")
    if np.any(np.diff(gate[keep]) <= 0):
        raise BlockError(f"amplifier at {where}: the gate line does not rise with the target")
    return order[keep]


def amp_block(corner):
    corner.run("amp", ["amp.txt"])
    names = ["celsius", "v(target)", "v(gate)", "offset", "load_shift", "clamp_current",
             "bias_drop", "v(nbias)", "v(d2)", "v(vdd)", "v(xmir.s0a)"]
    table = read_table(corner.folder / "amp.txt", names)
    true_points = solved(table["v(gate)"], table["v(xmir.s0a)"], table["v(vdd)"], table["v(d2)"])
    table = {name: column[true_points] for name, column in table.items()}
    if np.any(table["bias_drop"] < 0.3) or np.any(table["v(nbias)"] < 0.2):
        raise BlockError("amplifier bias not running in model_amp")
    print(f"model_amp: {np.count_nonzero(~true_points)} false solutions left out "
          f"of {len(true_points)} points")
    points = {}
    for point in np.unique(table["celsius"]):
        rows = table["celsius"] == point
        plain = np.flatnonzero(rows & (table["load_shift"] == 0))
        shifted = np.flatnonzero(rows & (table["load_shift"] > 0))
        if len(plain) < 3 or len(shifted) < 3:
            raise BlockError(f"amplifier at {point} C: too few points")
        steps = np.unique(table["load_shift"][shifted])
        if len(steps) != 1:
            raise BlockError(f"amplifier at {point} C: more than one load step")
        plain = plain[first_of_each_target(table["v(target)"][plain])]
        shifted = shifted[first_of_each_target(table["v(target)"][shifted])]
        plain = plain[unclamped(table["v(target)"][plain], table["v(gate)"][plain],
                                table["clamp_current"][plain], f"{point} C")]
        shifted = shifted[unclamped(table["v(target)"][shifted], table["v(gate)"][shifted],
                                    table["clamp_current"][shifted], f"{point} C, load shifted")]
        points[float(point)] = AmpPoint(
            gate=table["v(gate)"][plain], offset=table["offset"][plain],
            shifted_gate=table["v(gate)"][shifted],
            shifted_offset=table["offset"][shifted], load_step=float(steps[0]))
    return points


def circuit_sweep(corner):
    points = read_points(corner.run("sweep"))
    celsius = np.array(sorted(points))
    names = ["vsettled", "va", "vb", "vc", "vtop", "vgate"]
    values = np.array([require(points[point], names, f"sweep at {point} C") for point in celsius])
    return celsius, {name: values[:, column] for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def tempco_pair(core):
    """Box tempco at the mid code and after a trim at 27 C, nominal part."""
    curves = vref_curves(core)
    mid = box_tempco(curves[:, 0, MID_CODE], core.celsius)
    _, _, trimmed = trim(curves, core.celsius)
    return float(mid), float(box_tempco(trimmed[0], core.celsius))


def build_core(corner, devices):
    law, pnp_error = pnp_block(corner)
    resistors = resistor_block(corner)
    mirror = mirror_block(corner)
    amp = amp_block(corner)
    celsius, circuit = circuit_sweep(corner)
    for name, points in (("resistors", resistors["celsius"]), ("mirror", sorted(mirror)),
                         ("amp", sorted(amp))):
        if not np.array_equal(np.asarray(points, dtype=float), celsius):
            raise BlockError(f"{name} points differ from the sweep's temperatures")
    core = Core(pnp=law, r1=resistors["r1"], taps=resistors["taps"], r3=resistors["r3"],
                celsius=celsius, mirror=[mirror[point] for point in celsius],
                amp=[amp[point] for point in celsius],
                q1_units=devices.pnp_units["a"], q2_units=devices.pnp_units["e2"],
                q3_units=devices.pnp_units["c"])

    # The law against the core's own Q1 and Q2 units at the resistor deck's current
    current = resistors["current"]
    checks = {
        "pnp_fit_uv": pnp_error * 1e6,
        "q1_check_uv": float(np.max(np.abs(
            law.emitter_voltage(current / core.q1_units, celsius) - resistors["q1"]))) * 1e6,
        "array_check_uv": float(np.max(np.abs(
            law.emitter_voltage(current / core.q2_units, celsius) - resistors["array"]))) * 1e6,
        "resistor_fit_pct": resistors["fit"] * 100,
    }
    return core, circuit, checks


# Each term of the law taken out in turn, to show what it does to VREF
TERMS = {
    "knee (IKF, TIKF1)": {"knee_current": 1e3, "tikf1": 0.0},
    "emission drift (TNF1, TNF2)": {"tnf1": 0.0, "tnf2": 0.0},
    "base current (BF, XTB, ISE)": {"beta": 1e9, "leakage_current": 1e-40},
    "reverse Early (VAR)": {"reverse_early": 1e9},
    "series (RE, RB)": {"emitter_resistance": 0.0, "base_resistance": 0.0},
}


def term_effects(core, curve):
    """Peak-to-peak change of the mid-code curve, in V, with each term taken out."""
    effects = {}
    for name, values in TERMS.items():
        without = replace(core, pnp=replace(core.pnp, **values))
        changed = vref_curves(without)[:, 0, MID_CODE]
        effects[name] = float(np.ptp(changed - curve))
    return effects


def report(corner, core, circuit, levels, estimate, effects):
    print(f"model at {corner.name}: PNP law fitted to one unit")
    for name, value in core.pnp.describe().items():
        print(f"  {name:<20} {value:.5g}")
    for name, law in (("R1", core.r1), (f"tap {MID_CODE}", core.taps[MID_CODE]), ("R3", core.r3)):
        print(f"  {name:<7} {law.r25:.6g} ohm at 25 C, tc1 {law.tc1:.4g}, tc2 {law.tc2:.4g}")
    print(f"  units   Q1 {core.q1_units}, Q2 {core.q2_units}, Q3 {core.q3_units}")
    print("  temp   circuit   model     error_mV  I1_uA   m3        offset_uV")
    model_mid = [level["vref"][0, MID_CODE] for level in levels]
    for point, measured, modelled, level in zip(core.celsius, circuit["vsettled"], model_mid, levels):
        print(f"  {point:5.0f}  {measured:.6f}  {modelled:.6f}  {(modelled - measured) * 1000:+8.3f}"
              f"  {level['i1'][0] * 1e6:.4f}  {level['i3'][0] / level['i1'][0]:.6f}"
              f"  {level['offset'][0] * 1e6:+8.2f}")
    errors = []
    for node, key in (("va", "va"), ("vc", "vc"), ("vtop", "vtop"), ("gate", "vgate")):
        modelled = np.array([level[node][0] for level in levels])
        errors.append(f"{node} {np.max(np.abs(modelled - circuit[key])) * 1000:.3f}")
    print("  largest node errors, mV: " + ", ".join(errors))
    print("  change of the code 16 curve over temperature with a term of the law taken out, mV: "
          + ", ".join(f"{name} {value * 1000:.2f}" for name, value in effects.items()))
    print(f"  noise at {estimate['celsius']:g} C, uVrms: "
          + ", ".join(f"{name} {value * 1e6:.1f}" for name, value in estimate["parts"].items())
          + f"; output pole {estimate['pole_hz'] / 1e3:.1f} kHz")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(arguments)

    corner = Corner()
    netlist_text = corner.netlist.read_text()
    devices = core_devices(netlist_text)
    mirror_devices = mos_devices(netlist_text, "rufref_mirror", MIRROR)
    load_devices = mos_devices(netlist_text, "rufref_amp", LOAD)
    kit = kit_mismatch(corner.header.read_text())
    core, circuit, checks = build_core(corner, devices)
    celsius = core.celsius
    trim_point = list(celsius).index(27.0)

    # --------------------------------------------------------------------------
    # Model against the transistors at the mid code
    # --------------------------------------------------------------------------
    levels = [solve(core, index) for index in range(len(celsius))]
    for point, amp, level in zip(celsius, core.amp, levels):
        if not amp.gate[0] <= level["gate"][0] <= amp.gate[-1]:
            raise ModelError(f"gate line at {point:g} C outside the amplifier's points with the clamp off")
    curves = np.array([level["vref"] for level in levels])
    error = worst_error(curves[:, 0, MID_CODE], circuit["vsettled"])
    mid_tc = float(box_tempco(curves[:, 0, MID_CODE], celsius))
    _, _, trimmed = trim(curves, celsius)
    trimmed_tc = float(box_tempco(trimmed[0], celsius))

    # Resistor coefficient: none, as the combined library runs the body, and
    # the combined card's tc1 in place of the device card's
    flat_mid, flat_trimmed = tempco_pair(replace(core, tc1_shift=-KIT_TC1, tc2_shift=-KIT_TC2))
    combined_mid, combined_trimmed = tempco_pair(replace(core, tc1_shift=COMBINED_TC1 - KIT_TC1))

    # --------------------------------------------------------------------------
    # Mismatch and one trim at 27 C
    # --------------------------------------------------------------------------
    samples = draw(devices, [mirror_devices[name] for name in MIRROR],
                   [load_devices[name] for name in LOAD], kit, options.samples, SEED)
    sample_curves = vref_curves(core, samples)
    untrimmed = sample_curves[trim_point, :, MID_CODE] - TARGET_VOLTS
    _, trim_error, trimmed_curves = trim(sample_curves, celsius)
    sample_tc = box_tempco(trimmed_curves, celsius)
    at_trim = np.abs(trim_error) * 1000 <= TRIM_WINDOW_MV
    in_band = np.all(np.abs(trimmed_curves - TARGET_VOLTS) * 1000 <= TRIM_WINDOW_MV, axis=1)

    estimate = noise.estimate(corner, core)
    effects = term_effects(core, curves[:, 0, MID_CODE])
    report(corner, core, circuit, levels, estimate, effects)

    middle = levels[trim_point]
    figures = {
        "error_mv": error * 1000,
        **checks,
        "vref_mid_v": float(middle["vref"][0, MID_CODE]),
        "mirror_m3": float(middle["i3"][0] / middle["i1"][0]),
        "offset_uv": float(middle["offset"][0]) * 1e6,
        "amp_gain_db": 20 * float(np.log10(abs(core.amp[trim_point].gain_at(middle["gate"][0])))),
        "circuit_mid_tc_ppm": float(box_tempco(circuit["vsettled"], celsius)),
        "mid_tc_ppm": mid_tc,
        "trimmed_tc_ppm": trimmed_tc,
        "flat_mid_tc_ppm": flat_mid,
        "flat_trimmed_tc_ppm": flat_trimmed,
        "combined_mid_tc_ppm": combined_mid,
        "combined_trimmed_tc_ppm": combined_trimmed,
        "untrimmed_sigma_mv": float(np.std(untrimmed)) * 1000,
        "trim_yield_pct": float(np.mean(at_trim)) * 100,
        "band_yield_pct": float(np.mean(in_band)) * 100,
        "sample_tc_mean_ppm": float(np.mean(sample_tc)),
        "sample_tc_worst_ppm": float(np.max(sample_tc)),
        "noise_uvrms": estimate["total"] * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")

    # Every sample after its trim, for the datasheet's histogram
    rows = [f"{index},{error_mv:.6f},{tempco:.6f}"
            for index, (error_mv, tempco) in enumerate(zip(trim_error * 1000, sample_tc), start=1)]
    (corner.folder / "model_samples.csv").write_text("sample,error_mv,tc_ppm\n" + "\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, ModelError, FitError, NetlistError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
