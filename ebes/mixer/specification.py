import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ebes import kits
from ebes.errors import EbesError

FIELDS = {
    "supply_v": "V",
    "lo_frequency_mhz": "MHz",
    "lo_power_dbm": "dBm",
    "rf_band_mhz": "MHz",
    "if_load_pf": "pF",
    "ibias_ua": "uA",
    "coupling_loss_db": "dB",
    "differential_time_constant_ns": "ns",
    "source_ohm": "ohm",
}

# each target is a bound on a predicted figure, in the sense of its row
TARGETS = {
    "cg_db": "min",
    "iip3_dbm": "min",
    "p1db_dbm": "min",
    "idd_ma": "max",
    "saturation_margin_mv": "min",
    "ibias_compliance_mv": "min",
}

# figures of the locked rows that the sizer predicts, by the bench figure they name
PREDICTED = {
    "cg.cg_db": "cg_db",
    "iip3.iip3_dbm": "iip3_dbm",
    "p1db.p1db_dbm": "p1db_dbm",
    "idd.idd_ma": "idd_ma",
    "nf.nf_dsb_db": "nf_dsb_db",
}

PASSIVE_DEFAULT = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    stretch: bool

    def misses(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def margin(self, value):
        """How far the value lies inside the row's limits, in the row's unit; negative when it misses."""
        inside = []
        if self.low is not None:
            inside.append(value - self.low)
        if self.high is not None:
            inside.append(self.high - value)
        return min(inside)


@dataclass(frozen=True)
class Specification:
    kit: str
    design: dict
    targets: dict
    corners: dict
    rows: tuple
    limits_path: str

    def value(self, key):
        return self.design[key]


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EbesError(f"{where}: {key} is not a number")
    return float(value)


def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise EbesError(f"no specification at {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EbesError(f"{path} is not valid toml: {error}") from None


def read_design(path, kit_name):
    """The kit's table of designs/mixer.toml, checked field by field."""
    table = _read_toml(path).get(kit_name)
    if not isinstance(table, dict):
        raise EbesError(f"{path} has no table [{kit_name}]")
    where = f"{path} [{kit_name}]"

    design = {}
    for key in FIELDS:
        if key not in table:
            raise EbesError(f"{where} has no {key}")
        if key == "rf_band_mhz":
            band = table[key]
            if not isinstance(band, list) or len(band) != 2:
                raise EbesError(f"{where}: rf_band_mhz must be a list of two frequencies")
            low, high = (_number(where, key, v) for v in band)
            if not 0 < low < high:
                raise EbesError(f"{where}: rf_band_mhz must rise and be positive")
            design[key] = (low, high)
            continue
        design[key] = _number(where, key, table[key])
        if key != "lo_power_dbm" and design[key] <= 0:
            raise EbesError(f"{where}: {key} must be positive")
    unknown = sorted(set(table) - set(FIELDS) - {"targets"})
    if unknown:
        raise EbesError(f"{where} has unknown key {unknown[0]}")

    targets = table.get("targets")
    if not isinstance(targets, dict):
        raise EbesError(f"{where} has no targets table")
    for key in TARGETS:
        if key not in targets:
            raise EbesError(f"{where}.targets has no {key}")
    unknown = sorted(set(targets) - set(TARGETS))
    if unknown:
        raise EbesError(f"{where}.targets has unknown key {unknown[0]}")
    return design, {key: _number(f"{where}.targets", key, targets[key]) for key in TARGETS}


def read_limits(path, kit_name):
    """Corners and rows of a locked limits file."""
    kit = kits.load(kit_name)
    table = _read_toml(path)
    if table.get("kit") != kit.signoff_kit:
        raise EbesError(f"{path} is for kit {table.get('kit')!r}, not {kit.signoff_kit}")

    corners = {}
    for entry in table.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or entry.get("process") not in kit.processes:
            raise EbesError(f"{path}: corner {name!r} has process {entry.get('process')!r}")
        corners[name] = {
            "process": entry["process"],
            "temp": _number(f"{path} corner {name}", "temp", entry.get("temp")),
            "vdd": _number(f"{path} corner {name}", "vdd", entry.get("vdd")),
            "res": entry.get("res", PASSIVE_DEFAULT),
            "cap": entry.get("cap", PASSIVE_DEFAULT),
        }
    if not corners:
        raise EbesError(f"{path} names no corners")

    rows = []
    for entry in table.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise EbesError(f"{path}: a spec row has no name or figure")
        low = entry.get("min")
        high = entry.get("max")
        if low is None and high is None:
            raise EbesError(f"{path}: row {name} has no limit")
        rows.append(Row(name, figure,
                        None if low is None else _number(f"{path} row {name}", "min", low),
                        None if high is None else _number(f"{path} row {name}", "max", high),
                        bool(entry.get("stretch", False))))
    return corners, tuple(rows)


def check_targets(targets, rows, where):
    """Each target must be at least as strict as the limit of the row that predicts the same figure."""
    for row in rows:
        key = PREDICTED.get(row.figure)
        if key not in targets:
            continue
        if row.misses(targets[key]):
            limit = row.low if row.low is not None else row.high
            raise EbesError(f"{where}: target {key} = {targets[key]:g} is looser than the limit {limit:g} of row {row.name}")


def load(kit_name, design_path="designs/mixer.toml", limits_folder="signoff"):
    kits.load(kit_name)
    limits_path = Path(limits_folder) / f"mixer_{kit_name}.limits.toml"
    design, targets = read_design(design_path, kit_name)
    corners, rows = read_limits(limits_path, kit_name)
    check_targets(targets, rows, f"{design_path} [{kit_name}]")
    return Specification(kit_name, design, targets, corners, rows, str(limits_path))
