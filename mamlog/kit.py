import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; mamlog targets {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({root})")
    return path


def pcell_library(kit=KIT):
    """The kit's SG13_dev PCell library, imported in plain Python."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError(f"the PCell library SG13_dev of {kit} did not register")
    return library
