# ---------------------------------------------------------------------------
# kit.py : process kit location and device model limits
# ---------------------------------------------------------------------------

import os
import pathlib

# ---------------------------------------------------------------------------
# Kits
# ---------------------------------------------------------------------------

SUPPORTED_KITS = ("ihp-sg13g2",)
DEFAULT_PDK_ROOT = "/opt/pdk"

# ---------------------------------------------------------------------------
# Model limits
# ---------------------------------------------------------------------------

# Inclusive ranges over which the kit's compact models are valid.
MODEL_LIMITS = {
    "sg13_lv_nmos": {
        "finger_width_um": (0.15, 10.0, "um"),
        "gate_length_um":  (0.13, 10.0, "um"),
    },
}

# ---------------------------------------------------------------------------
# Locations
# ---------------------------------------------------------------------------


def pdk_root() -> pathlib.Path:
    return pathlib.Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_root(kit: str) -> pathlib.Path:
    return pdk_root() / kit


def is_supported(kit: str) -> bool:
    return kit in SUPPORTED_KITS


def is_installed(kit: str) -> bool:
    return kit_root(kit).is_dir()
