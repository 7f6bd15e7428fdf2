import importlib
import os

from ebes.errors import EbesError

KITS = ("sg13g2", "sky130")


def load(name):
    if name not in KITS:
        raise EbesError(f"unknown kit {name!r}, expected one of {', '.join(KITS)}")
    return importlib.import_module(f"ebes.kits.{name}")


def pdk_path(folder):
    """The kit's folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EbesError("PDK_ROOT is not set")
    return os.path.join(root, folder)
