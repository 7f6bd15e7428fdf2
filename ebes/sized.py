import json
import math

from ebes import kits
from ebes.errors import EbesError

MOS_PINS = ("d", "g", "s", "b")
RESISTOR_PINS = ("a", "b", "body")
CAPACITOR_PINS = ("top", "bottom")


def _positive(device, key):
    value = device.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EbesError(f"device {device.get('name', '?')}: {key} is not a number")
    if value <= 0:
        raise EbesError(f"device {device['name']}: {key} must be positive, got {value}")
    return value


def _count(device, key):
    value = device.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise EbesError(f"device {device.get('name', '?')}: {key} must be a whole number of at least 1")
    return value


def _kit_of_kind(kind):
    """The kit whose resistor or capacitor kind this is, or None."""
    for name in kits.KITS:
        kit = kits.load(name)
        if kind in (kit.resistor_kind, kit.capacitor_kind):
            return name
    return None


def _resistor_width(device, kit):
    """Refuse a width that the kit draws no resistor of."""
    widths = getattr(kit, "resistor_widths_um", None)
    if widths is None:
        return
    width = device["w_um"]
    if not any(math.isclose(width, legal, rel_tol=0, abs_tol=1e-9) for legal in widths):
        legal = ", ".join(f"{w:g}" for w in widths)
        raise EbesError(f"device {device['name']}: w_um {width:g} is no {device['kind']} width "
                        f"of kit {kit.name} ({legal})")


def check(design):
    """Raise EbesError unless design is a complete sized block."""
    if not isinstance(design, dict):
        raise EbesError("sized design is not a json object")
    for key in ("block", "kit", "cell", "sized_by", "ports", "devices"):
        if key not in design:
            raise EbesError(f"sized design has no {key!r}")
    kit = kits.load(design["kit"])
    ports = design["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise EbesError("ports must be a list of names")
    if not isinstance(design["devices"], list) or not design["devices"]:
        raise EbesError("devices must be a list of device objects")
    names = set()
    for device in design["devices"]:
        if not isinstance(device, dict):
            raise EbesError("a device is not a json object")
        name = device.get("name")
        if not isinstance(name, str) or not name:
            raise EbesError("a device has no name")
        if name in names:
            raise EbesError(f"device {name} appears twice")
        names.add(name)
        kind = device.get("kind")
        if kind in ("nmos", "pmos"):
            _positive(device, "l_um")
            _positive(device, "finger_w_um")
            _count(device, "fingers")
            wanted = MOS_PINS
        elif kind == kit.resistor_kind:
            _positive(device, "w_um")
            _positive(device, "l_um")
            _count(device, "segments")
            _resistor_width(device, kit)
            wanted = RESISTOR_PINS
        elif kind == kit.capacitor_kind:
            _positive(device, "w_um")
            _positive(device, "l_um")
            _count(device, "units")
            wanted = CAPACITOR_PINS
        else:
            other = _kit_of_kind(kind) if isinstance(kind, str) else None
            if other is not None:
                raise EbesError(f"device {name}: kind {kind} belongs to kit {other}, not {kit.name}")
            raise EbesError(f"device {name}: unknown kind {kind!r}")
        pins = device.get("pins")
        if not isinstance(pins, dict) or sorted(pins) != sorted(wanted):
            raise EbesError(f"device {name}: pins must be {', '.join(wanted)}")
    for device in design["devices"]:
        parent = device.get("dummy_of")
        if parent is not None and parent not in names:
            raise EbesError(f"device {device['name']} is a dummy of {parent!r}, which is not a device")
    return design


def load(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except FileNotFoundError:
        raise EbesError(f"no sized design at {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise EbesError(f"{path} is not valid json: {error}") from None
    return check(design)


def devices(design, kind=None):
    return [d for d in design["devices"] if kind is None or d["kind"] == kind]
