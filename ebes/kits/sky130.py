import os

from ebes import kits
from ebes.errors import EbesError

name = "sky130"
signoff_kit = "sky130"
vdd_nominal = 1.8

nmos = "sky130_fd_pr__nfet_01v8"
pmos = "sky130_fd_pr__pfet_01v8"
resistor = "sky130_fd_pr__res_high_po"
capacitor = "sky130_fd_pr__cap_mim_m3_1"

# excess noise factor of the channel that the sizer's noise prediction takes; it is not
# read from the models, and the noise bench checks it
noise_gamma = 1.0

# sheet resistance of gate poly, the kit's rp1 at typical, which the sizer's noise prediction
# takes at every corner
gate_poly_sheet_ohm = 48.2

# device kinds of a sized json
resistor_kind = "res_high_po"
capacitor_kind = "cap_mim_m3_1"

# res_high_po is drawn at these widths only, each with a model of its own
resistor_widths_um = (0.35, 0.69, 1.41, 2.85, 5.73)

# limits of one resistor segment and one MIM unit for the sizer, from the kit's magic PCells
# (sky130A.tcl); the DRC deck allows a narrower MIM (capm.1, 1.0 um) and sets no area limit
resistor_l_min_um = 0.50       # lmin of every res_high_po width
mim_side_min_um = 2.0          # wmin and lmin of cap_mim_m3_1
mim_side_max_um = 30.0         # wmax and lmax of cap_mim_m3_1
mim_area_min_um2 = mim_side_min_um ** 2
mim_area_max_um2 = mim_side_max_um ** 2

finger_w_um = 1.0
l_min_um = 0.15

# the replica's finger width, which has a gm/ID table of its own where it differs from finger_w_um
replica_finger_w_um = 1.0

# finger widths that a layout may draw, the least being nfet_01v8's least width
finger_w_min_um = 0.42
finger_w_max_um = 1.0

# sets the grid of replica widths that the sizer screens
replica_unit_um = 1.0

# drawn sizes lie on the manufacturing grid, in um
grid = 0.005

# contacted diffusion beside a gate, as in the kit's xschem symbols
diffusion_um = 0.29

# channel lengths of the gm/ID tables, from the minimum to 2 um
table_l_um = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 2.0)

processes = ("tt", "ss", "ff", "sf", "fs")


def pdk_dir():
    return kits.pdk_path("sky130A")


def xschem_symbols():
    return os.path.join(pdk_dir(), "libs.tech", "xschem")


def spiceinit():
    return os.path.join(pdk_dir(), "libs.tech", "combined", "spinit")


def ngspice_environment():
    return {}


def mos_model_lines(process):
    if process not in processes:
        raise ValueError(f"unknown process {process!r}")
    library = os.path.join(pdk_dir(), "libs.tech", "combined", "sky130.lib.spice")
    return [f'.lib "{library}" {process}']


# The kit's library pairs low and high resistors and capacitors with typical transistors only,
# and holds rescap files for typical with typical and for low and high in any pairing.
passive_corners = ("typ", "low", "high")


def model_lines(process, res="typ", cap="typ"):
    """Library lines of one corner: the process section, with its passive files swapped when needed."""
    if process not in processes or res not in passive_corners or cap not in passive_corners:
        raise ValueError(f"unknown process {process!r}, res {res!r} or cap {cap!r}")
    if (res == "typ") != (cap == "typ"):
        raise ValueError(f"the kit has no rescap file for res {res!r} with cap {cap!r}")
    if res == "typ":
        return mos_model_lines(process)

    # the section of the process, its includes made absolute and its passive files swapped
    folder = os.path.join(pdk_dir(), "libs.tech", "combined")
    library = os.path.join(folder, "sky130.lib.spice")
    try:
        with open(library) as handle:
            text = [line.strip() for line in handle]
    except OSError as error:
        raise EbesError(f"cannot read the kit's library {library}: {error.strerror}") from None
    try:
        start = text.index(f".lib {process}")
        end = text.index(f".endl {process}", start)
    except ValueError:
        raise EbesError(f"{library} has no section {process}") from None
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{res}__cap_{cap}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{res}__cap_{cap}__lin.spice",
    }
    lines = []
    swapped = set()
    for line in text[start + 1:end]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() != ".include":
            lines.append(line)
            continue
        name = words[1].strip("\"'")
        if name in swaps:
            swapped.add(name)
            name = swaps[name]
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise EbesError(f"the kit has no model file {path}")
        lines.append(f'.include "{path}"')
    missing = sorted(set(swaps) - swapped)
    if missing:
        raise EbesError(f"section {process} of {library} does not include {', '.join(missing)}")
    return lines


def resistor_instance(name, plus, minus, body, w_um, l_um):
    """One res_high_po segment, through the model of its width."""
    if w_um not in resistor_widths_um:
        raise ValueError(f"res_high_po has no model of width {w_um!r} um")
    model = f"{resistor}_{w_um:.2f}".replace(".", "p")
    return f"X{name} {plus} {minus} {body} {model} l={l_um:g}"


def capacitor_instance(name, plus, minus, w_um, l_um):
    """One MIM unit, on the c0 and c1 pins of the kit's model."""
    return f"X{name} {plus} {minus} {capacitor} w={w_um:g} l={l_um:g}"


def mos_instance(name, device, drain, gate, source, bulk, w_um, l_um):
    """One finger of a device as a subcircuit call, and the path of its model instance."""
    model = {"nmos": nmos, "pmos": pmos}[device]

    # the diffusion of one finger as the kit's xschem symbols give it by default; without it
    # the models take no drain junction and half the diffusion resistance of a schematic
    area = diffusion_um * w_um
    perimeter = 2 * (w_um + diffusion_um)
    squares = diffusion_um / w_um

    # the kit's models set scale to 1e-6, so sizes are written in um without a unit
    line = (f"X{name} {drain} {gate} {source} {bulk} {model} w={w_um:g} l={l_um:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}")
    return line, f"m.x{name}.m{model}".lower()


# table quantities as sums of the model's operating-point outputs (BSIM4)
# BSIM4 gives each capacitance as dQi/dVj, so cgs and cgd are negative in normal operation,
# and it keeps the overlap and junction capacitances apart. The tests hold these sums to an AC run.
mos_outputs = {
    "id": ((1, "id"),),
    "gm": ((1, "gm"),),
    "gds": ((1, "gds"),),
    "gmb": ((1, "gmbs"),),
    "vth": ((1, "vth"),),
    "vdsat": ((1, "vdsat"),),
    "cgg": ((1, "cgg"), (1, "cgso"), (1, "cgdo"), (1, "cgbo")),
    "cgs": ((-1, "cgs"), (1, "cgso")),
    "cgd": ((-1, "cgd"), (1, "cgdo")),
    "cdd": ((1, "cdd"), (1, "cgdo"), (1, "capbd")),
    "dqd_dvs": ((1, "cds"),),
    "vgs_internal": ((1, "vgs"),),
    "vds_internal": ((1, "vds"),),
}
