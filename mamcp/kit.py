"""Process kits that the project's own scripts can simulate on."""

import os
from pathlib import Path

KITS = {"sky130": "sky130A"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(ValueError):
    pass


def library(kit, process):
    """The model library line that loads one process corner of the kit."""
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; the project runs on {', '.join(KITS)}")
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, KITS[kit], "libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return f".lib {path} {process}"
