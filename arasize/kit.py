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


def xschemrc(name: str = KIT) -> Path:
    path = kit_path(name) / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise KitError(f"xschemrc of {name} not found at {path}")
    return path


def spiceinit(name: str = KIT) -> Path:
    path = kit_path(name) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f".spiceinit of {name} not found at {path}")
    return path


def klayout_tech(name: str = KIT) -> Path:
    path = kit_path(name) / "libs.tech" / "klayout" / "tech"
    if not path.is_dir():
        raise KitError(f"KLayout technology of {name} not found at {path}")
    return path


def tool(command: str) -> str:
    found = shutil.which(command)
    if found is None:
        raise KitError(f"{command} is not on PATH")
    return found
