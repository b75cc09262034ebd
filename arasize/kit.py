# ==============================================================================
# kit.py   process kit location and names
# ==============================================================================

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# kit folders
# ------------------------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def kit_path(name: str = KIT) -> Path:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, arasize sizes and draws {KIT} only")
    path = pdk_root() / name
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {name} not found under {path.parent}")
    return path


def _kit_file(name: str, what: str, *parts: str, folder: bool = False) -> Path:
    path = kit_path(name).joinpath("libs.tech", *parts)
    if not (path.is_dir() if folder else path.is_file()):
        raise KitError(f"{what} of {name} not found at {path}")
    return path


def xschemrc(name: str = KIT) -> Path:
    return _kit_file(name, "xschemrc", "xschem", "xschemrc")


def spiceinit(name: str = KIT) -> Path:
    return _kit_file(name, ".spiceinit", "ngspice", ".spiceinit")


def klayout_tech(name: str = KIT) -> Path:
    return _kit_file(name, "KLayout technology", "klayout", "tech", folder=True)


def tool(command: str) -> str:
    found = shutil.which(command)
    if found is None:
        raise KitError(f"{command} is not on PATH")
    return found
