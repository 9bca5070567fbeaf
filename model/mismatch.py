# ==============================================================================
# mismatch.py : mismatch draw from the kit's coefficients
# ==============================================================================
"""Samples of the core's device errors, from the kit's sw_mm_ coefficients.

    PNP unit       IS and BF     sigma = sw_mm_..._is, sw_mm_..._bf
    xhigh_po body  R             sigma = sw_mm_..._res_xhigh_po / sqrt(W L)
    MOS            VT            sigma = sw_mm_vth0_MODEL / sqrt(W L)

A unit array takes the mean of its units' draws. A path through the string
sums its own segments' draws, so the taps share the draws below them.
"""

import numpy as np

from core import CODES, Draw
from netlist import kit_sigma

PNP_IS = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"
PNP_BF = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf"
BODY = "sw_mm_sky130_fd_pr__res_xhigh_po"


def tap_nodes():
    return [f"t{code}" for code in range(CODES - 1)] + ["top"]


def path_weights(devices):
    """Rows of body weight per segment for R1, the 32 taps and R3."""
    index = {segment.name: number for number, segment in enumerate(devices.segments)}
    paths = ([devices.path("b", "e2")] + [devices.path(node, "c") for node in tap_nodes()]
             + [devices.path("c", "vss", avoid=())])
    weights = np.zeros((len(paths), len(devices.segments)))
    for row, path in enumerate(paths):
        total = sum(segment.share_weight for segment in path)
        for segment in path:
            weights[row, index[segment.name]] = segment.body_squares / total
    return weights


def draw(devices, mirror, load, kit, size, seed):
    """A Draw of size samples.

    devices is the core's CoreDevices, mirror the (model, W, L) of M1, M2 and
    M3, load that of the two load devices.
    """
    random = np.random.default_rng(seed)
    sigma_is = kit_sigma(kit, PNP_IS)
    sigma_bf = kit_sigma(kit, PNP_BF)

    def units(emitter):
        count = devices.pnp_units[emitter]
        return (random.normal(0, sigma_is, (size, count)).mean(axis=1),
                random.normal(0, sigma_bf, (size, count)).mean(axis=1))

    q1_is, q1_bf = units("a")
    q2_is, q2_bf = units("e2")
    q3_is, q3_bf = units("c")

    sigma_body = kit_sigma(kit, BODY)
    segment_sigma = np.array([sigma_body / np.sqrt(segment.width * segment.length)
                              for segment in devices.segments])
    segments = random.normal(0, 1, (size, len(devices.segments))) * segment_sigma
    paths = segments @ path_weights(devices).T

    def threshold(model, width, length, count=1):
        sigma = kit_sigma(kit, "sw_mm_vth0_" + model) / np.sqrt(width * length)
        return random.normal(0, sigma, (size, count))

    mirror_vt = np.hstack([threshold(*device) for device in mirror])
    pair = devices.pair_model
    pair_vt = (threshold(pair, devices.pair_area["a"], 1.0)[:, 0]
               - threshold(pair, devices.pair_area["b"], 1.0)[:, 0])
    load_vt = threshold(*load[0])[:, 0] - threshold(*load[1])[:, 0]

    return Draw(q1_is=q1_is, q1_bf=q1_bf, q2_is=q2_is, q2_bf=q2_bf, q3_is=q3_is, q3_bf=q3_bf,
                r1=paths[:, 0], taps=paths[:, 1:1 + CODES], r3=paths[:, 1 + CODES],
                mirror_vt=mirror_vt, pair_vt=pair_vt, load_vt=load_vt)
