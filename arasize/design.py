# ==============================================================================
# design.py   reader of the sizes files
# ==============================================================================

import json
import math
from pathlib import Path

from arasize.kit import KIT, KitError

DEFAULT = Path("design/aram8.refined.json")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# minimum drawn sizes of the thick-oxide devices, um
MIN_W = 0.3
MIN_L = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}


class DesignError(ValueError):
    pass


# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} must be a finite number, not {value!r}")
    if value <= 0:
        raise DesignError(f"{where} must be positive, not {value}")
    return float(value)


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where} must be a whole number of at least 1, not {value!r}")
    return value


def _device(name, entry):
    if not isinstance(entry, dict):
        raise DesignError(f"device {name} must be a table")
    model = entry.get("model")
    if model not in MODELS:
        raise DesignError(f"device {name} has model {model!r}, expected one of {', '.join(MODELS)}")
    for key in ("w_um", "l_um", "ng"):
        if key not in entry:
            raise DesignError(f"device {name} has no {key}")
    width = _number(entry["w_um"], f"{name}.w_um")
    length = _number(entry["l_um"], f"{name}.l_um")
    fingers = _count(entry["ng"], f"{name}.ng")
    _count(entry.get("units", 1), f"{name}.units")
    if length < MIN_L[model] - 1e-9:
        raise DesignError(f"{name}.l_um {length} is below the {model} minimum of {MIN_L[model]}")
    if width / fingers < MIN_W - 1e-9:
        raise DesignError(f"{name} finger width {width / fingers:.3f} um is below {MIN_W} um")
    return entry


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

def load(path=DEFAULT) -> dict:
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"sizes file {path} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"sizes file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"sizes file {path} must hold a JSON object")

    for key in ("kit", "block", "storage", "devices"):
        if key not in data:
            raise DesignError(f"sizes file {path} has no {key!r}")
    if data["kit"] != KIT:
        raise KitError(f"sizes file {path} names kit {data['kit']!r}, arasize supports {KIT} only")

    storage = data["storage"]
    for key in ("cs_pf", "unit_pf"):
        _number(storage.get(key), f"storage.{key}")
    units = _count(storage.get("units_per_cell"), "storage.units_per_cell")
    if abs(units * storage["unit_pf"] - storage["cs_pf"]) > 1e-6:
        raise DesignError("storage.cs_pf must equal units_per_cell times unit_pf")

    devices = data["devices"]
    if not isinstance(devices, dict) or not devices:
        raise DesignError(f"sizes file {path} has no devices")
    for name, entry in devices.items():
        _device(name, entry)
    return data
