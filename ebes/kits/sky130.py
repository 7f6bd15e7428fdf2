import os

from ebes import kits

name = "sky130"
signoff_kit = "sky130"
vdd_nominal = 1.8

nmos = "sky130_fd_pr__nfet_01v8"
pmos = "sky130_fd_pr__pfet_01v8"
resistor = "sky130_fd_pr__res_high_po"
capacitor = "sky130_fd_pr__cap_mim_m3_1"

finger_w_um = 1.0
l_min_um = 0.15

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


def mos_instance(name, device, drain, gate, source, bulk, w_um, l_um):
    """One finger of a device as a subcircuit call, and the path of its model instance."""
    model = {"nmos": nmos, "pmos": pmos}[device]

    # the kit's models set scale to 1e-6, so sizes are written in um without a unit
    line = f"X{name} {drain} {gate} {source} {bulk} {model} w={w_um:g} l={l_um:g} nf=1"
    return line, f"m.x{name}.m{model}".lower()


# table quantities as sums of the model's operating-point outputs (BSIM4)
# BSIM4 gives cgs and cgd as dQg/dV, negative in normal operation, and keeps the overlap
# and junction capacitances apart. The tests hold these sums to an AC run.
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
    "vgs_internal": ((1, "vgs"),),
    "vds_internal": ((1, "vds"),),
}
