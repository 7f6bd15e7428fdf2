from pathlib import Path

from ebes import kits
from ebes.errors import EbesError
from ebes.mos import Lookup
from ebes.tables import DEVICES

CORNER = "tt"
GM_ID_SPAN = (3.0, 28.0)

# y label, file suffix and log scale of each chart
CHARTS = (
    ("ID/W (A/um)", "density", True),
    ("gm/gds", "gain", False),
    ("fT (GHz)", "ft", False),
)


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise EbesError("the charts need matplotlib; install the charts extra, as in pip install -e '.[charts]'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def curves(lookup, vds, vsb=0.0):
    """gm/ID and the three charted figures along VGS, one set for each table length."""
    found = []
    for length in lookup.axes["l_um"]:
        gates, gm_id = lookup.branch(length, vds, vsb)
        keep = (gm_id >= GM_ID_SPAN[0]) & (gm_id <= GM_ID_SPAN[1])
        density = lookup.value("id", length, gates, vds, vsb) / lookup.finger_w_um
        gain = lookup.gm_gds(length, gates, vds, vsb)
        ft = lookup.ft(length, gates, vds, vsb) / 1e9
        found.append((length, gm_id[keep], (density[keep], gain[keep], ft[keep])))
    return found


def write(kit_name, tables_folder, out_folder):
    """PNG charts of every device at tt, at half the nominal supply across the drain."""
    kit = kits.load(kit_name)
    pyplot = _pyplot()
    vds = kit.vdd_nominal / 2
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        lookup = Lookup.open(kit_name, CORNER, device, tables_folder)
        found = curves(lookup, vds)
        model = {"nmos": kit.nmos, "pmos": kit.pmos}[device]
        for chart, (label, suffix, logarithmic) in enumerate(CHARTS):
            figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100)
            for length, gm_id, figures in found:
                axes.plot(gm_id, figures[chart], label=f"L = {length:g} um")
            if logarithmic:
                axes.set_yscale("log")
            axes.set_xlabel("gm/ID (1/V)")
            axes.set_ylabel(label)
            axes.set_title(f"{model}, {CORNER}, VDS = {vds:g} V, VSB = 0")
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(fontsize="small")
            path = out / f"{kit_name}_{device}_{suffix}.png"
            figure.savefig(path)
            pyplot.close(figure)
            written.append(path)
    return written
