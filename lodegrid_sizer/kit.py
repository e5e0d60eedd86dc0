"""Figures read from the sky130A kit under $PDK_ROOT: model bins and MIM coefficients."""

import functools
import os
from pathlib import Path
import re

PDK = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
MODELS = "libs.tech/combined/continuous/models_fet.spice"
CONTINUOUS_LIBRARY = "libs.tech/combined/continuous/sky130.lib.spice"
CAP_PARAMETERS = "libs.tech/combined/continuous/parameters_cap_{}.spice"
PASSIVES = {"low": "low", "nominal": "nom", "high": "high"}


class KitError(ValueError):
    """A kit file that is missing or cannot be read."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not (Path(root) / PDK / LIBRARY).is_file():
        raise KitError(f"no kit model library {PDK}/{LIBRARY} under PDK_ROOT={root}")
    return Path(root)


def _read(relative):
    path = pdk_root() / PDK / relative
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error}") from None


_BIN = re.compile(r"^\.model\s+(\S+)\.\d+\s+[np]mos\b", re.IGNORECASE)
_LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")


@functools.cache
def model_bins(device):
    """The bins of the kit's model of device, ((lmin, lmax, wmin, wmax), ...) in um.

    device is the name without the sky130_fd_pr__ prefix, such as nfet_g5v0d10v5.
    """
    path, text = _read(MODELS)
    wrapper = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?"
                        r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                        text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not wrapper:
        raise KitError(f"{path}: no wrapper of sky130_fd_pr__{device}")
    model = wrapper.group(1).lower()
    bins, current, limits = [], None, {}
    for line in text.splitlines():
        match = _BIN.match(line)
        if match:
            current, limits = match.group(1).lower(), {}
            continue
        if current == model:
            limits.update((key.lower(), round(float(value) * 1e6, 6)) for key, value in _LIMIT.findall(line))
            if len(limits) == 4:
                bins.append((limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
                current = None
    if not bins:
        raise KitError(f"{path}: no model bins of {model}")
    return tuple(sorted(bins))


_MIM = re.compile(r"^\.param\s+sw_cap_mim_(ca|dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                  r"([-+0-9.eE]+)\s*\}", re.IGNORECASE | re.MULTILINE)
_CORNER_FACTOR = re.compile(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", re.IGNORECASE | re.MULTILINE)


@functools.cache
def mim_coefficients(passives):
    """(ca in F/um2, dw in um) of cap_mim_m3_1 at the kit's low, nominal or high capacitance.

    The kit's model is C = ca (w + dw) (l + dw).
    """
    if passives not in PASSIVES:
        raise KitError(f"no passive corner {passives!r}; the kit has {', '.join(PASSIVES)}")
    _, library = _read(CONTINUOUS_LIBRARY)
    factors = {float(value) for value in _CORNER_FACTOR.findall(library)}
    if len(factors) != 1:
        raise KitError(f"the kit's library sets corner_factor to {sorted(factors) or 'nothing'}, not one value")
    factor = factors.pop()
    path, text = _read(CAP_PARAMETERS.format(PASSIVES[passives]))
    found = {name.lower(): float(base) + factor * float(step) for name, base, step in _MIM.findall(text)}
    if set(found) != {"ca", "dw"}:
        raise KitError(f"{path}: no sw_cap_mim_ca and sw_cap_mim_dw of the form {{A+corner_factor*B}}")
    # ca is per um2 and dw in metres, as the model scales it
    return found["ca"], found["dw"] * 1e6


def mim_capacitance(side_um, passives):
    """Capacitance in F of a square cap_mim_m3_1 of the given side."""
    ca, dw = mim_coefficients(passives)
    return ca * (side_um + dw) ** 2
