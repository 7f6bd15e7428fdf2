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
