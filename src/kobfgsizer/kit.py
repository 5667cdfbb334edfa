# ----------------------------------------------------------------------------
# kit.py   process kit names, paths and layout rules
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    devices: dict          # spec name -> model subcircuit
    mos: dict              # spec name -> "p" or "n"
    capacitors: tuple
    rules: dict            # um
    library: str           # combined model library, under the kit root
    models: str            # folder of its device and parameter files

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.pdk}.magicrc"

    def model(self, device):
        return self.devices[device]

    @property
    def library_path(self):
        return self.root / self.library

    def model_file(self, name):
        return self.root / self.models / name


# ============================================================================
# sky130
# ============================================================================

SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    devices={
        "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
        "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
        "cap_mim_m3_1":   "sky130_fd_pr__cap_mim_m3_1",
    },
    mos={"pfet_g5v0d10v5": "p", "nfet_g5v0d10v5": "n"},
    capacitors=("cap_mim_m3_1",),
    library="libs.tech/combined/sky130.lib.spice",
    models="libs.tech/combined/continuous",
    rules={
        "grid":            0.005,
        "nwell_hv_space":  2.0,     # separate HV n-wells, any potential
        "hvi_space":       0.7,     # hvi or n-well to hvi
        "ntap_ptap_space": 0.76,
        "diff_tap_space":  0.27,
        "nwell_ntap_encl": 0.33,
        "tap_width":       0.41,
        "contact":         0.17,
        "li_width":        0.17,
        "li_space":        0.17,
        "m1_width":        0.14,
        "m1_space":        0.14,
        "m2_space":        0.14,
        "m3_space":        0.3,
        "m4_space":        0.3,
        "ring_clearance":  0.9,     # outer p+ ring to any well or hvi
        "mim_m3_space":    1.34,    # MiM top plate to unrelated met3
        "plate_m3_space":  1.2,     # MiM bottom plate to unrelated met3
        "nwell_pdiff_encl": 0.33,
        "li_licon_encl":   0.08,
        "min_w":           0.42,
        "min_l":           0.5,
        "mim_min":         2.0,
        "mim_max":         30.0,
    },
)

KITS = {SKY130.name: SKY130}


def get(name):
    """Kit by name; it must be installed under PDK_ROOT."""
    if name not in KITS:
        raise KitError(f"kit: '{name}' is not a known kit (known: {', '.join(sorted(KITS))})")
    kit = KITS[name]
    if not kit.root.is_dir():
        raise KitError(f"kit: '{name}' is not installed at {kit.root}")
    return kit
