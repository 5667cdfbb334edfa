# ----------------------------------------------------------------------------
# hand.py   kit constants and device laws of hand figures
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import bench

SLOPE_SPAN = 5           # sweep points each side of the crossing


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    about: str


@dataclass(frozen=True)
class Comparison:
    name: str
    hand: float
    simulated: float
    tolerance: float
    source: str

    @property
    def error(self):
        return abs(self.hand - self.simulated) / abs(self.simulated)

    @property
    def met(self):
        return self.error <= self.tolerance


# ============================================================================
# kit constants
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HandError(f"kit file {path} cannot be read ({error.strerror})") from None


def read_param(path, name):
    """A plain numeric .param of a kit file; it must be given exactly once."""
    pattern = re.compile(rf"^\s*(?:\.param|\+)\s+{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(_read(path))
    if len(found) != 1:
        raise HandError(f"{path}: {name} is given {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]):
        raise HandError(f"{path}: {name} = {found[0]} is not a number")
    return float(found[0])


def read_corner_param(path, name):
    """A .param written as {nominal+corner_factor*offset} + a process term,
    taken at corner_factor 1 with the process term off."""
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                         re.MULTILINE)
    found = pattern.findall(_read(path))
    if len(found) != 1:
        raise HandError(f"{path}: {name} is not written once as {{nominal+corner_factor*offset}}")
    nominal, offset = found[0]
    return float(nominal) + float(offset)


def subcircuit(path, name):
    """Uncommented lines of one subcircuit of a kit model file."""
    lines, inside = [], False
    for line in _read(path).splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise HandError(f"{path}: no subcircuit {name}")


def threshold_mismatch(models, parameters, model):
    """Pelgrom constant of a MOS model (V um). The model's only mismatch term
    must be a threshold shift of this constant over sqrt(W L m)."""
    term = f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    random = [line for line in subcircuit(models, model) if "MC_MM_SWITCH" in line]
    if len(random) != 1 or "delvto" not in random[0] or term not in random[0].replace(" ", ""):
        raise HandError(f"{models}: {model} has mismatch terms other than {term} in delvto")
    return read_param(parameters, f"sw_mm_vth0_{model}")


def mismatch_factor(library, section="tt_mm"):
    """mismatch_factor of the library's mismatch section."""
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", _read(library),
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise HandError(f"{library}: no section {section}")
    found = re.findall(rf"^\.param\s+mismatch_factor\s*=\s*({NUMBER})\s*$", match[1], re.MULTILINE)
    if len(found) != 1:
        raise HandError(f"{library}: section {section} sets mismatch_factor {len(found)} times, not once")
    return float(found[0])


def mim_capacitance(models, parameters, model, w, l):
    """MiM capacitance (F) from the kit's area constant and edge growth."""
    body = " ".join(line.replace(" ", "") for line in subcircuit(models, model))
    for term in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if term not in body:
            raise HandError(f"{models}: {model} has no {term}")
    area = read_corner_param(parameters, "sw_cap_mim_ca")
    grow = read_corner_param(parameters, "sw_cap_mim_dw") * 1e6
    return area * (w + grow) * (l + grow)


@dataclass(frozen=True)
class Constants:
    mismatch: dict           # model -> V um
    factor: float
    cin: float               # F

    @classmethod
    def read(cls, cell, roles):
        """Constants of the models of the given roles, and of Cin."""
        kit = cell.kit
        models = sorted({cell[role].model for role in roles})
        fets, parameters = kit.model_file("models_fet.spice"), kit.model_file("models_global.spice")
        cin = mim_capacitance(kit.model_file("models_capacitors.spice"), kit.model_file("parameters_cap_nom.spice"),
                              cell["cin"].model, cell["cin"].w, cell["cin"].l)
        return cls({model: threshold_mismatch(fets, parameters, model) for model in models},
                   mismatch_factor(kit.library_path), cin)


# ============================================================================
# device laws
# ============================================================================

def slope_factor(device, temp):
    """n = I / (gm U_T) of a device in weak inversion."""
    current, gm = abs(device["id"]), abs(device["gm"])
    if current <= 0 or gm <= 0:
        raise HandError(f"slope factor: current {current:.3g} A and gm {gm:.3g} S must be positive")
    return current / (gm * bench.thermal_voltage(temp))


# The .op's cgg and cgd are intrinsic, so the overlaps are added.
def gate_capacitance(device):
    return abs(device["cgg"]) + abs(device["cgdo"]) + abs(device["cgso"]) + abs(device["cgbo"])


def drain_capacitance(device):
    return abs(device["cgd"]) + abs(device["cgdo"])


def inversion(ratio):
    """Inversion coefficient from gm n U_T / I, in the EKV interpolation."""
    if not 0 < ratio < 1:
        raise HandError(f"headroom: gm n U_T / I of {ratio:.4g} lies outside 0 to 1")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def channel_potential(coefficient):
    """(V_P - V_S) / U_T that gives an inversion coefficient."""
    if coefficient <= 0:
        raise HandError(f"headroom: inversion coefficient {coefficient:.4g} is not positive")
    return 2 * math.log(math.expm1(math.sqrt(coefficient)))


def cascode_headroom(replica, cascode, replica_size, cascode_size, temp, rounds=20):
    """Source of a cascode below (pFET) or above (nFET) its bulk rail, in
    U_T, when its gate comes from a diode of the same model on that rail.
    Both share V_P, so the headroom is the difference of their channel
    potentials; n is the cascode's own I / (gm U_T), taken back to weak
    inversion."""
    thermal = bench.thermal_voltage(temp)
    measured = slope_factor(cascode, temp)
    i_r, i_c = abs(replica["id"]), abs(cascode["id"])
    n = measured
    for _ in range(rounds):
        ic_r = inversion(abs(replica["gm"]) * n * thermal / i_r)
        ic_c = ic_r * (i_c / i_r) * (replica_size / cascode_size)
        n = measured * 2 / (1 + math.sqrt(1 + 4 * ic_c))
    return channel_potential(ic_r) - channel_potential(ic_c)


def threshold_sigma(constant, factor, w, l, copies=1):
    """Threshold spread (V) of copies in parallel."""
    if min(w, l, copies) <= 0:
        raise HandError(f"Pelgrom: W {w}, L {l} and copies {copies} must be positive")
    return constant * factor / math.sqrt(w * l * copies)


def spread(sigma, n, temp):
    """sigma/mean of exp(X), X normal with sigma / (n U_T)."""
    if sigma < 0 or n <= 0:
        raise HandError(f"Pelgrom: sigma {sigma} must not be negative and n {n} must be positive")
    s = sigma / (n * bench.thermal_voltage(temp))
    return math.sqrt(math.expm1(s * s))


# ============================================================================
# second simulation
# ============================================================================

def slope_at(reference, other, window, target, span=SLOPE_SPAN):
    """d ln(other) / d ln(reference) across the point where window crosses target."""
    if not len(reference) == len(other) == len(window):
        raise HandError("slope: sweeps of unequal length")
    for index in range(len(window) - 1):
        a, b = window[index], window[index + 1]
        if min(a, b) <= target <= max(a, b) and a != b:
            low, high = index - span + 1, index + span
            if low < 0 or high >= len(window):
                raise HandError(f"slope: {target:.3g} A lies within {span} points of the sweep's end")
            values = (reference[low], reference[high], other[low], other[high])
            if min(values) <= 0:
                raise HandError("slope: current not positive near the target")
            if reference[low] == reference[high]:
                raise HandError("slope: reference current does not change near the target")
            return math.log(other[high] / other[low]) / math.log(reference[high] / reference[low])
    raise HandError(f"slope: the sweep never crosses {target:.3g} A")


def compare(figures, simulated, name, source, tolerance):
    """A hand figure against the simulated value of the same quantity."""
    if name not in figures or name not in simulated:
        raise HandError(f"comparison: {name} is missing")
    if simulated[name] == 0:
        raise HandError(f"comparison: simulated {name} is zero")
    return Comparison(name, figures[name].value, simulated[name], tolerance, source)
