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


def pdk_dir():
    return kits.pdk_path("sky130A")


def xschem_symbols():
    return os.path.join(pdk_dir(), "libs.tech", "xschem")
