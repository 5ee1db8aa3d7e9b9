# ----------------------------------------------------------------------------
# dacorner/kit/__init__.py
# Kit files, corners and cell tables
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from dacorner import DacornerError

KIT = "ihp-sg13g2"


def kit_root(kit=KIT):
    """The kit's folder under PDK_ROOT; any other kit name is refused."""
    if kit != KIT:
        raise DacornerError(f"kit {kit!r} is not supported; dacorner characterises {KIT} only")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(root, kit)
    if not folder.is_dir():
        raise DacornerError(f"kit folder {folder} is missing; set PDK_ROOT")
    return folder


def stdcell_file(kind, name, kit=KIT):
    """A file of the sg13g2_stdcell library: lib, spice, lef, verilog."""
    path = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / kind / name
    if not path.is_file():
        raise DacornerError(f"kit file {path} is missing")
    return path
