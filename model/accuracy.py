# ==============================================================================
# accuracy.py  offset, code levels, linearity and noise
# ==============================================================================
import os
import re
from pathlib import Path

import numpy as np

from model.spice import SpiceError

REFL = 0.2
REFH = 1.6012
CODES = 32
LSB = (REFH - REFL) / (CODES - 1)
COLUMN = 480
COLUMN_SEED = 480


# ------------------------------------------------------------------------------
# Mismatch coefficients of the kit
# ------------------------------------------------------------------------------
def kit_mismatch():
    """Threshold and current-factor coefficients of the hv MOS, in V um and um."""
    library = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" /
               "models" / "sg13g2_moshv_mismatch.lib")
    text = library.read_text()
    values = {}
    for name in ("nmos_delvto", "nmos_factuo", "pmos_delvto", "pmos_factuo"):
        match = re.search(rf"\.param\s+sg13g2_hv_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SpiceError(f"{library.name} has no sg13g2_hv_{name}_mm")
        values[name] = float(match.group(1)) * 1e-6
    return values


# rppd sheet mismatch of the kit's model card, 1.5 % um, taken as a Pelgrom term
RPPD_MISMATCH = 0.015e-6


def offset_sigma(device, mismatch):
    """Input-referred offset sigma of the pair and its degenerated mirror load.

    Each side: pair threshold and current factor, load threshold and current
    factor through the degenerated gm, and the degeneration resistor.
    sigma^2 = 2 [dVTp^2 + (Ip/gmp dBp)^2]
            + 2 / gmp^2 [(gmL' dVTn)^2 + (IL gmL'/gmL dBn)^2 + (IL (1 - gmL'/gmL) dR)^2]
    """
    pair_area = device["pair_area"]
    load_area = device["load_area"]
    pair_vt = mismatch["pmos_delvto"] / np.sqrt(pair_area)
    pair_beta = mismatch["pmos_factuo"] / np.sqrt(pair_area)
    load_vt = mismatch["nmos_delvto"] / np.sqrt(load_area)
    load_beta = mismatch["nmos_factuo"] / np.sqrt(load_area)
    resistor = RPPD_MISMATCH / np.sqrt(device["resistor_area"])
    gm_pair = device["pair_gm"]
    gm_load = device["load_gm"]
    gm_degenerated = device["load_gm_degenerated"]
    share = gm_degenerated / gm_load
    pair = pair_vt ** 2 + (device["pair_current"] / gm_pair * pair_beta) ** 2
    load = ((gm_degenerated * load_vt) ** 2
            + (device["load_current"] * share * load_beta) ** 2
            + (device["load_current"] * (1 - share) * resistor) ** 2) / gm_pair ** 2
    return float(np.sqrt(2 * pair + 2 * load))


def string_sigma(segment_area):
    """Sigma of each tap's level from the segments' mismatch, in V.

    Tap k of N equal segments moves by LSB (sum of the first k errors less k/N of all),
    so sigma_k = LSB sigma_R sqrt(k (N - k) / N).
    """
    segments = CODES - 1
    taps = np.arange(CODES)
    sigma = RPPD_MISMATCH / np.sqrt(segment_area)
    return LSB * sigma * np.sqrt(taps * (segments - taps) / segments)


# ------------------------------------------------------------------------------
# Levels and linearity at the far end
# ------------------------------------------------------------------------------
def ideal(code):
    return REFL + LSB * np.asarray(code)


def far_levels(tree, transfer):
    """Far-end DC level of each code: the tree output through the buffer's transfer."""
    inputs, outputs = transfer[:, 0], transfer[:, 1]
    if not np.all(np.diff(inputs) > 0):
        raise SpiceError("the transfer's input does not rise")
    if tree.min() < inputs[0] or tree.max() > inputs[-1]:
        raise SpiceError("a tree level lies outside the swept transfer")
    return np.interp(tree, inputs, outputs)


def linearity(levels):
    """Error from the ideal level, and endpoint INL and DNL in LSB of the levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise SpiceError(f"{levels.size} levels, not {CODES} finite ones")
    codes = np.arange(CODES)
    step = (levels[-1] - levels[0]) / (CODES - 1)
    if step <= 0:
        raise SpiceError("the levels do not rise from code 0 to code 31")
    inl = (levels - (levels[0] + step * codes)) / step
    dnl = np.concatenate(([0.0], np.diff(levels) / step - 1))
    return {"error_mv": (levels - ideal(codes)) * 1e3, "inl_lsb": inl, "dnl_lsb": dnl}


def error_budget(error_mv, sigma_mv):
    """Worst code of |systematic error| plus three offset sigmas, and that code."""
    error_mv = np.asarray(error_mv, dtype=float)
    sigma_mv = np.broadcast_to(np.asarray(sigma_mv, dtype=float), error_mv.shape)
    if error_mv.size == 0 or not np.all(np.isfinite(error_mv)) or \
            not np.all(np.isfinite(sigma_mv)) or np.any(sigma_mv < 0):
        raise SpiceError("errors or sigmas missing or not finite")
    total = np.abs(error_mv) + 3 * sigma_mv
    worst = int(np.argmax(total))
    return float(total[worst]), worst


def column(sigma_mv, channels=COLUMN, seed=COLUMN_SEED):
    """Deviation of each channel of a column from the column's mean, fixed seed."""
    offsets = np.random.default_rng(seed).normal(0.0, sigma_mv, channels)
    return offsets - offsets.mean()


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
GENERATOR = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|"
                       r"rjund|rjuns|rsource|rwell|thermal|body|end)$")


def noise_parts(names, values, code):
    """Integrated far-end noise, in V rms, of the whole channel, the tree and the string.

    The figure is an estimate: .noise linearises the channel with one code held,
    and ngspice has no periodic noise analysis, so noise folded by the clocked latch
    and the shifters' edges is not in it. Each device's density is kept whole (its
    generators are summed by ngspice).
    The conducting gates of the tree for the code and the string's resistors must
    each give positive noise, and no density may be negative.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise SpiceError("the noise plot has no frequency or onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    total = values[:, names.index("onoise_spectrum")]
    devices = {name[len("onoise_"):]: values[:, k] for k, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"
               and not GENERATOR.search(name)}
    if any(np.any(density < 0) or not np.all(np.isfinite(density))
           for density in devices.values()):
        raise SpiceError("a device gives negative or non-finite noise")

    def power(density):
        return float(np.trapezoid(density ** 2, frequency))

    path = [f"x{kind}{level}_{code >> level}." for level in range(5) for kind in "np"]
    conducting = {gate: sum(power(density) for name, density in devices.items()
                            if ".xtree." + gate in name) for gate in path}
    string = [power(density) for name, density in devices.items() if ".xstr." in name]
    quiet = [gate.rstrip(".") for gate, part in conducting.items() if part <= 0]
    if quiet:
        raise SpiceError("no noise from the conducting tree gates " + ", ".join(quiet))
    if len(string) != CODES - 1 or min(string) <= 0:
        raise SpiceError(f"{len(string)} string resistors give noise, not {CODES - 1}")
    tree = sum(power(density) for name, density in devices.items() if ".xtree." in name)
    return {"total": np.sqrt(power(total)), "tree": np.sqrt(tree),
            "string": np.sqrt(sum(string)), "band": (frequency[0], frequency[-1])}
