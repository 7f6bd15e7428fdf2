from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from ebes import extraction
from ebes.errors import EbesError
from ebes.kits import sg13g2

ROOT = Path(__file__).resolve().parents[1]
MAGIC = ROOT / "build" / "extracted" / "mixer_sg13g2.spice"
REDUCED = ROOT / "build" / "reduced" / "mixer_sg13g2.spice"
CELL = "mixer_sg13g2"

SMALL = """\
* a block extracted by Magic
.subckt blk A B G VSS
X1 A__t0 G VSS__t1 VSS__t2 sg13_lv_nmos w=1u l=0.13u
X2 VSS__t3 B VSS__t4 rppd l=1u w=0.5u
Rw1 VSS VSS__n1 1.0
Rw2 VSS__n1 VSS__t1 2.0
Rw3 VSS__n1 VSS__t3 3.0
Rw4 VSS__t2 VSS__n1 100
Rw5 A A__t0 0.5
Cw1 A B {ab}
Cw2 A__t0 B 0.3e-15
Cw3 A G 2e-15
Cw4 A VSS__n1 1e-15
.ends blk
"""


def small(ab=0.6e-15):
    return SMALL.format(ab=ab)


def elements(text, prefix):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            found[words[0]] = (words[1], words[2], float(words[3]))
    return found


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_ground_wiring_is_reduced_exactly_to_the_current_carrying_pieces():
    """Star to mesh by hand: the port, the source piece and the resistor end meet at n1 through
    1, 2 and 3 ohm, 1.8333 S in all. The bulk's 100 ohm leads nowhere and drops out."""
    text, summary = extraction.reduce(small(), "blk", sg13g2.quiet_terminals)
    ground = {frozenset(ends[:2]): ends[2] for ends in elements(text, "Rground").values()}
    assert ground == pytest.approx({
        frozenset({"VSS", "VSS__t1"}): 1.8333333 / 0.5,
        frozenset({"VSS", "VSS__t3"}): 1.8333333 * 3,
        frozenset({"VSS__t1", "VSS__t3"}): 1.8333333 * 6,
    }, rel=1e-6)
    assert summary.ground_terminals == 2
    assert device(text, "X1")[1:5] == ["A__t0", "G", "VSS__t1", "VSS"]
    assert device(text, "X2")[1:4] == ["VSS__t3", "B", "VSS"]
    assert elements(text, "Rw") == {"Rw5": ("A", "A__t0", 0.5)}


@pytest.mark.parametrize("ab, kept", [(0.69e-15, False), (0.71e-15, True)])
def test_coupling_is_split_under_one_femtofarad_and_kept_above(ab, kept):
    """The pair A and B holds ab plus 0.3 fF, so it lies just under or just over 1 fF."""
    text, _ = extraction.reduce(small(ab), "blk", sg13g2.quiet_terminals)
    capacitors = elements(text, "C")
    to_ground = defaultdict(float)
    for first, second, farads in capacitors.values():
        if second == "VSS":
            to_ground[first] += farads
    assert ("Cpair_A_B" in capacitors) is kept
    assert capacitors["Cpair_A_G"] == pytest.approx(("A", "G", 2e-15))
    if kept:
        assert capacitors["Cpair_A_B"] == ("A", "B", pytest.approx(ab + 0.3e-15))
        assert to_ground == pytest.approx({"A": 1e-15})
    else:
        assert to_ground == pytest.approx({"A": ab + 1e-15, "A__t0": 0.3e-15, "B": ab + 0.3e-15})


def test_reduced_netlist_names_its_source():
    text, _ = extraction.reduce(small(), "blk", sg13g2.quiet_terminals)
    extraction.check_source(text, small())
    with pytest.raises(EbesError, match="another extraction"):
        extraction.check_source(text, small(0.5e-15))
    with pytest.raises(EbesError, match="no source digest"):
        extraction.check_source(text.replace("sha256", "digest"), small())


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(".subckt blk", ".subckt other"), "is not blk"),
    (lambda t: t.replace(".ends blk\n", ""), "no complete subcircuit"),
    (lambda t: t + "R9 A B 1\n", "after the end"),
    (lambda t: t.replace("Rw5 A A__t0 0.5", "Rw5 A A__t0 half"), "not a value"),
    (lambda t: t.replace("Rw5 A A__t0 0.5", "Rw5 A A__t0 -0.5"), "negative"),
    (lambda t: t.replace("Rw5 A A__t0 0.5", "Rw5 A 0.5"), "two nodes"),
    (lambda t: t.replace("rppd", "rhigh"), "no quiet terminals"),
    (lambda t: t.replace("Rw5 A A__t0", "Rw5 A VSS__t1"), "joins the ground net"),
    (lambda t: t.replace(" G VSS\n", " G GND\n"), "no port VSS"),
    (lambda t: t.replace("X1 A__t0 G VSS__t1 VSS__t2 sg13_lv_nmos w=1u l=0.13u", "X1 A__t0 G"), "no model"),
    (lambda t: t.replace("Cw4", "Lw4"), "unexpected"),
    (lambda t: "", "no complete subcircuit"),
], ids=["cell", "unended", "after_end", "garbled", "negative", "short", "unknown_model", "mixed", "no_ground",
        "no_model", "inductor", "empty"])
def test_garbled_extraction_is_refused(change, message):
    with pytest.raises(EbesError, match=message):
        extraction.reduce(change(small()), "blk", sg13g2.quiet_terminals)


# the reduced block against Magic's extraction of the same layout


def built(path):
    if not path.is_file():
        pytest.fail(f"no file at {path}; make reduced builds it before the tests")
    return path.read_text()


def net_capacitance(text):
    total = defaultdict(float)
    pairs = defaultdict(float)
    for first, second, farads in elements(text, "C").values():
        nets = sorted({extraction.net_of(first), extraction.net_of(second)})
        for net in nets:
            total[net] += farads
        if len(nets) == 2 and "VSS" not in nets:
            pairs[tuple(nets)] += farads
    return total, pairs


def resistance_to_port(text, terminal):
    """Resistance from the VSS port to one piece through the VSS wiring, every other piece open."""
    resistors = [ends for name, ends in elements(text, "R").items()
                 if extraction.net_of(ends[0]) == "VSS" and extraction.net_of(ends[1]) == "VSS"]
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, ohm in resistors:
        a, b = index[first], index[second]
        matrix[a, a] += 1 / ohm
        matrix[b, b] += 1 / ohm
        matrix[a, b] -= 1 / ohm
        matrix[b, a] -= 1 / ohm
    inner = [position for node, position in index.items() if node != "VSS"]
    current = np.zeros(len(inner))
    current[inner.index(index[terminal])] = 1.0
    return float(np.linalg.solve(matrix[np.ix_(inner, inner)], current)[inner.index(index[terminal])])


def test_reduced_block_is_made_from_the_current_extraction():
    extraction.check_source(built(REDUCED), built(MAGIC))


def test_reduced_block_keeps_each_nets_capacitance():
    magic, _ = net_capacitance(built(MAGIC))
    reduced, _ = net_capacitance(built(REDUCED))
    for net, farads in magic.items():
        if net != "VSS":
            assert reduced[net] == pytest.approx(farads, rel=0.005), net


def test_reduced_block_keeps_each_coupling_of_a_femtofarad_or_more():
    _, magic = net_capacitance(built(MAGIC))
    _, reduced = net_capacitance(built(REDUCED))
    large = {pair: farads for pair, farads in magic.items() if farads >= extraction.COUPLING_KEPT_F}
    assert large
    assert {pair: reduced.get(pair, 0.0) for pair in large} == pytest.approx(large, rel=0.01)


def test_reduced_block_keeps_the_resistance_of_each_vss_return():
    magic, reduced = built(MAGIC), built(REDUCED)
    kept = sorted({node for ends in elements(reduced, "Rground").values() for node in ends[:2]} - {"VSS"})
    assert len(kept) >= 9
    for terminal in kept:
        assert resistance_to_port(reduced, terminal) == pytest.approx(resistance_to_port(magic, terminal), rel=0.01)


def test_an_added_ohm_in_a_vss_return_reaches_the_reduced_block():
    """8 ohm in series with the return of one piece, as a thin strap would add, shows as 8 ohm more."""
    magic = built(MAGIC)
    reduced, _ = extraction.reduce(magic, CELL, sg13g2.quiet_terminals)
    terminal = min(node for ends in elements(reduced, "Rground").values() for node in ends[:2] if node != "VSS")
    lines = []
    for line in magic.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and terminal in words:
            line = " ".join("VSS__strap" if word == terminal else word for word in words)
        elif words and words[0] == ".ends":
            lines.append(f"Rstrap VSS__strap {terminal} 8")
        lines.append(line)
    broken, _ = extraction.reduce("\n".join(lines) + "\n", CELL, sg13g2.quiet_terminals)
    assert resistance_to_port(broken, "VSS__strap") == pytest.approx(resistance_to_port(reduced, terminal) + 8,
                                                                     abs=0.05)
