import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from ebes import kits, mos, tables
from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


def table(kit_name="sg13g2", device="nmos", corner="tt"):
    path = mos.table_path(kit_name, corner, TABLES)
    if not path.is_file():
        pytest.fail(f"no table at {path}; make tables builds it before the tests")
    return mos.Lookup.open(kit_name, corner, device, TABLES)


def one_line(error):
    text = str(error.value)
    assert "\n" not in text and text
    return text


# interpolation

@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("quantity", tables.QUANTITIES)
def test_lookup_returns_the_table_at_its_points(kit_name, quantity):
    lookup = table(kit_name)
    axes = lookup.axes
    for index in [(0, 0, 0, 0), (3, 20, 30, 1), (7, -1, -1, 2), (5, 31, 2, 0)]:
        point = [axes[axis][i] for axis, i in zip(mos.AXES, index)]
        assert lookup.value(quantity, *point) == pytest.approx(lookup.data[quantity][index], rel=1e-9, abs=1e-30)


def test_lookup_takes_arrays_and_keeps_their_shape():
    lookup = table()
    gates = np.linspace(0.3, 0.9, 7).reshape(7, 1)
    drains = np.array([0.2, 0.6])
    values = lookup.value("gm", 0.25, gates, drains)
    assert values.shape == (7, 2)
    for row in range(7):
        for column in range(2):
            assert values[row, column] == pytest.approx(
                lookup.value("gm", 0.25, float(gates[row, 0]), float(drains[column])), rel=1e-12, abs=0)


def test_current_between_subthreshold_steps_follows_the_exponential():
    # halfway in VGS between two steps the current is their geometric mean, not the arithmetic one
    lookup = table()
    low, high = lookup.value("id", 0.5, 0.2, 0.6), lookup.value("id", 0.5, 0.225, 0.6)
    middle = lookup.value("id", 0.5, 0.2125, 0.6)
    assert high / low > 1.5
    assert middle == pytest.approx(np.sqrt(low * high), rel=1e-6, abs=0)


def test_current_near_zero_drain_voltage_is_linear():
    lookup = table()
    high = lookup.value("id", 0.5, 0.8, 0.025)
    assert lookup.value("id", 0.5, 0.8, 0.0125) == pytest.approx(high / 2, rel=0.05, abs=0)


def test_ft_and_gain_are_ratios_of_the_table():
    lookup = table()
    point = (0.13, 0.6, 0.6, 0.0)
    gm, cgg, gds = (lookup.value(q, *point) for q in ("gm", "cgg", "gds"))
    assert lookup.ft(*point) == pytest.approx(gm / (2 * np.pi * cgg))
    assert lookup.gm_gds(*point) == pytest.approx(gm / gds)
    assert lookup.gm_id(*point) == pytest.approx(gm / lookup.value("id", *point))


# inversion

@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("gm_id", [5.0, 10.0, 14.0])
def test_gm_id_inversion_round_trips(kit_name, device, gm_id):
    lookup = table(kit_name, device)
    vds = kits.load(kit_name).vdd_nominal / 2
    for length in (lookup.axes["l_um"][0], 0.5, 2.0):
        vgs = lookup.vgs_for(gm_id, length, vds, 0.2)
        assert lookup.gm_id(length, vgs, vds, 0.2) == pytest.approx(gm_id, rel=1e-5, abs=0)
        density = lookup.density(gm_id, length, vds, 0.2)
        assert density == pytest.approx(lookup.value("id", length, vgs, vds, 0.2) / lookup.finger_w_um,
                                        rel=1e-9, abs=0)


def test_inversion_finds_a_table_gate_voltage_again():
    lookup = table()
    gm_id = lookup.gm_id(0.18, 0.65, 0.6)
    assert lookup.vgs_for(gm_id, 0.18, 0.6) == pytest.approx(0.65, abs=1e-5)


def test_higher_gm_id_needs_less_current_density():
    lookup = table()
    assert lookup.density(20.0, 0.13, 0.6) < lookup.density(10.0, 0.13, 0.6) < lookup.density(5.0, 0.13, 0.6)


def test_inversion_takes_the_highest_of_several_roots():
    # the SKY130 PMOS rises again in moderate inversion, so some gm/ID values have three roots
    lookup = table("sky130", "pmos")
    gates, curve = lookup.branch(0.18, 0.9)
    rising = np.nonzero(np.diff(curve) > 0)[0]
    assert rising.size
    dip = rising[0]
    hump = rising[-1] + 1
    assert curve[hump] > curve[dip]
    target = (curve[dip] + curve[hump]) / 2
    vgs = lookup.vgs_for(target, 0.18, 0.9)
    assert lookup.gm_id(0.18, vgs, 0.9) == pytest.approx(target, rel=1e-5, abs=0)
    assert np.all(curve[gates > vgs + 1e-6] < target)
    assert np.any(curve[gates < vgs - 0.05] < target)


def test_inversion_reaches_below_the_hump():
    lookup = table("sky130", "pmos")
    _, curve = lookup.branch(0.18, 0.9)
    assert curve.max() > 20
    vgs = lookup.vgs_for(20.0, 0.18, 0.9)
    assert lookup.gm_id(0.18, vgs, 0.9) == pytest.approx(20.0, rel=1e-5, abs=0)


def test_inversion_refuses_a_gm_id_beyond_the_branch():
    lookup = table()
    _, curve = lookup.branch(0.13, 0.6)
    for gm_id in (curve.max() * 1.01, curve.min() * 0.99, 60.0):
        with pytest.raises(EbesError, match="outside the table") as error:
            lookup.vgs_for(gm_id, 0.13, 0.6)
        one_line(error)


# queries outside the grid

@pytest.mark.parametrize("axis", mos.AXES)
@pytest.mark.parametrize("edge", ["low", "high"])
def test_query_just_outside_an_edge_is_refused(axis, edge):
    lookup = table()
    values = lookup.axes[axis]
    point = {"l_um": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.2}
    sign = -1 if edge == "low" else 1
    end = values[0] if edge == "low" else values[-1]
    for beyond in (1e-4, 2 * mos.EDGE_TOLERANCE):
        point[axis] = end + sign * beyond
        with pytest.raises(EbesError, match=f"{axis} .* is outside the table") as error:
            lookup.value("id", **point)
        one_line(error)

    # the edge and a rounding past it are inside
    for beyond in (0.0, mos.EDGE_TOLERANCE / 2):
        point[axis] = end + sign * beyond
        assert np.isfinite(lookup.value("id", **point))


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("quantity", tables.QUANTITIES)
def test_a_single_point_gives_the_bits_of_the_array_path(kit_name, quantity):
    lookup = table(kit_name)
    axes = lookup.axes
    generator = np.random.default_rng(7)
    count = 200
    points = {axis: generator.uniform(values[0], values[-1], count) for axis, values in axes.items()}
    for axis, values in axes.items():
        points[axis][:20] = generator.choice(values, 20)
        points[axis][20] = values[0]
        points[axis][21] = values[-1]
    rows = lookup.value(quantity, points["l_um"], points["vgs"], points["vds"], points["vsb"])
    for index in range(count):
        single = lookup.value(quantity, *(float(points[axis][index]) for axis in mos.AXES))
        assert single == rows[index]


@pytest.mark.parametrize("axis", mos.AXES)
def test_array_query_just_outside_an_edge_is_refused(axis):
    lookup = table()
    point = {"l_um": np.array([0.5, 0.5]), "vgs": np.array([0.6, 0.6]), "vds": np.array([0.6, 0.6]),
             "vsb": np.array([0.2, 0.2])}
    point[axis] = np.array([lookup.axes[axis][0], lookup.axes[axis][-1] + 1e-4])
    with pytest.raises(EbesError, match=f"{axis} .* is outside the table"):
        lookup.value("id", **point)


def test_query_that_is_not_a_number_is_refused():
    with pytest.raises(EbesError, match="outside the table"):
        table().value("gm", 0.5, float("nan"), 0.6)


def test_unknown_quantity_and_device_are_refused():
    with pytest.raises(EbesError, match="unknown quantity"):
        table().value("beta", 0.5, 0.6, 0.6)
    with pytest.raises(EbesError, match="unknown device"):
        mos.Lookup.open("sg13g2", "tt", "npn", TABLES)


# bad tables

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(EbesError, match="no table at") as error:
        mos.Lookup.open("sg13g2", "tt", "nmos", tmp_path)
    one_line(error)


def test_missing_replica_table_is_refused(monkeypatch, tmp_path):
    # a replica of other fingers than the core's reads a table of its own
    monkeypatch.setattr(kits.load("sg13g2"), "replica_finger_w_um", 1.5)
    with pytest.raises(EbesError, match=r"no table at \S+/sg13g2/replica/tt\.npz") as error:
        mos.Lookup.open("sg13g2", "tt", "nmos", tmp_path, replica=True)
    one_line(error)


def test_table_of_nokit_is_refused():
    with pytest.raises(EbesError, match="unknown kit 'nokit'") as error:
        mos.Lookup.open("nokit", "tt", "nmos", TABLES)
    one_line(error)


def test_corner_that_does_not_exist_is_refused():
    with pytest.raises(EbesError, match="no table at") as error:
        mos.Lookup.open("sg13g2", "nocorner", "nmos", TABLES)
    one_line(error)


@pytest.mark.parametrize("cut", [0.5, 0.99, 0.0])
def test_truncated_table_is_refused(tmp_path, cut):
    source = mos.table_path("sg13g2", "tt", TABLES)
    table()
    data = source.read_bytes()
    target = mos.table_path("sg13g2", "tt", tmp_path)
    target.parent.mkdir(parents=True)
    target.write_bytes(data[:int(len(data) * cut)])
    with pytest.raises(EbesError, match="not a readable table") as error:
        mos.Lookup.open("sg13g2", "tt", "nmos", tmp_path)
    one_line(error)


def copy_with(tmp_path, change, digest_again=False):
    """A copy of the tt table with a change, and with its digest written anew if asked."""
    lookup = table()
    with np.load(lookup.path) as loaded:
        columns = {key: loaded[key] for key in loaded.files}
    change(columns)
    if digest_again:
        meta = json.loads(str(columns["meta"]))
        meta["digest"] = tables.digest(columns)
        columns["meta"] = np.array(json.dumps(meta))
    target = mos.table_path("sg13g2", "tt", tmp_path)
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "wb") as handle:
        np.savez(handle, **columns)
    return target


def test_table_of_another_corner_is_refused(tmp_path):
    def relabel(columns):
        meta = json.loads(str(columns["meta"]))
        meta["corner"] = "ff_hot"
        columns["meta"] = np.array(json.dumps(meta))
    copy_with(tmp_path, relabel)
    with pytest.raises(EbesError, match="holds sg13g2 ff_hot"):
        mos.Lookup.open("sg13g2", "tt", "nmos", tmp_path)


# a table written whole by a faulty builder carries a digest that matches it
@pytest.mark.parametrize("change, words, digest_again", [
    (lambda c: c.pop("nmos_gm"), "has no nmos_gm", False),
    (lambda c: c.update(meta=np.array("{garbled")), "garbled metadata", False),
    (lambda c: c.update(meta=np.array("[]")), "garbled metadata", False),
    (lambda c: c.update(vgs=c["vgs"] + 0.1), "does not match the digest", False),
    (lambda c: c["pmos_gm"].__setitem__((1, 2, 3, 0), 1.0), "does not match the digest", False),
    (lambda c: c.update(nmos_cgg=c["nmos_cgg"][:, :-1]), "has shape", True),
    (lambda c: c["nmos_id"].__setitem__((0, 0, 0, 0), np.nan), "non-finite", True),
    (lambda c: c.update(vgs=c["vgs"][::-1].copy()), "axis vgs is not rising", True),
    (lambda c: c.update(l_um=c["l_um"] - 1.0), "does not start above zero", True),
])
def test_damaged_table_is_refused(tmp_path, change, words, digest_again):
    copy_with(tmp_path, change, digest_again)
    with pytest.raises(EbesError, match=words) as error:
        mos.Lookup(mos.table_path("sg13g2", "tt", tmp_path), "nmos")
    one_line(error)


# corner helpers

class Fixed:
    def __init__(self, value):
        self.fixed = value

    def value(self, quantity, **point):
        return self.fixed


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_least_and_greatest_in_every_order(order):
    values = {"a": 1.0, "b": 3.0, "c": 2.0}
    lookups = {name: Fixed(values[name]) for name in order}
    assert mos.least(lookups, "id", l_um=0.5) == ("a", 1.0)
    assert mos.greatest(lookups, "id", l_um=0.5) == ("b", 3.0)


def test_least_of_nothing_is_refused():
    with pytest.raises(EbesError, match="no tables"):
        mos.least({}, "id", l_um=0.5)


# charts

def test_charts_are_drawn_for_both_devices(tmp_path):
    from ebes import charts
    written = charts.write("sg13g2", TABLES, tmp_path)
    assert len(written) == 6
    for path in written:
        assert Path(path).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_charts_keep_the_strong_side_of_the_peak_in_their_span():
    from ebes import charts
    lookup = table("sky130", "pmos")
    for length, gm_id, figures in charts.curves(lookup, 0.9):
        gates, curve = lookup.branch(length, 0.9)
        assert gm_id.min() >= charts.GM_ID_SPAN[0] and gm_id.max() <= charts.GM_ID_SPAN[1]
        assert set(gm_id) <= set(curve)
        assert all(len(f) == len(gm_id) for f in figures)
