import os

from ebes import kits

name = "sg13g2"
signoff_kit = "ihp-sg13g2"
vdd_nominal = 1.2

nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
resistor = "rppd"
capacitor = "cap_cmim"

# excess noise factor of the channel that the sizer's noise prediction takes; it is not
# read from the models, and the noise bench checks it
noise_gamma = 1.0

# sheet resistance of salicided gate poly, the kit's rsh_rsil at typical, which the sizer's
# noise prediction takes at every corner
gate_poly_sheet_ohm = 7.0

# device kinds of a sized json
resistor_kind = "rppd"
capacitor_kind = "cap_cmim"

# terminals that carry no direct current, by position on a device line of an extraction: the
# gate and bulk of a transistor and the body of a resistor
quiet_terminals = {nmos: (1, 3), pmos: (1, 3), resistor: (2,), capacitor: ()}

# layout and the gm/ID tables share one finger width
finger_w_um = 10.0
l_min_um = 0.13

# the replica's finger width, which has a gm/ID table of its own where it differs from finger_w_um
replica_finger_w_um = 2.0

# finger widths that the layout draws; the mos array needs 1.12 um for separate source
# and drain straps
finger_w_min_um = 1.2
finger_w_max_um = 10.0

# sets the grid of replica widths that the sizer screens
replica_unit_um = 2.0

# channel lengths of the gm/ID tables, from the minimum to 2 um
table_l_um = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 2.0)


def pdk_dir():
    return kits.pdk_path("ihp-sg13g2")


def xschem_symbols():
    return os.path.join(pdk_dir(), "libs.tech", "xschem")


def spiceinit():
    return os.path.join(pdk_dir(), "libs.tech", "ngspice", ".spiceinit")


def ngspice_environment():
    # the kit's start-up file finds its models and OSDI libraries through PDK
    return {"PDK": signoff_kit}


processes = ("tt", "ss", "ff", "sf", "fs")
passive_corners = ("typ", "bcs", "wcs")


def model_lines(process, res="typ", cap="typ"):
    """Library lines of one corner, found through the sourcepath of the kit's .spiceinit."""
    if process not in processes or res not in passive_corners or cap not in passive_corners:
        raise ValueError(f"unknown process {process!r}, res {res!r} or cap {cap!r}")
    return [*mos_model_lines(process), f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}"]


def mos_model_lines(process):
    if process not in processes:
        raise ValueError(f"unknown process {process!r}")
    return [f".lib cornerMOSlv.lib mos_{process}"]


def resistor_instance(name, plus, minus, body, w_um, l_um):
    """One straight rppd segment, without bends."""
    return f"X{name} {plus} {minus} {body} {resistor} w={w_um:g}u l={l_um:g}u b=0 m=1"


def capacitor_instance(name, plus, minus, w_um, l_um):
    """One MIM unit, on the PLUS and MINUS pins of the kit's model."""
    return f"X{name} {plus} {minus} {capacitor} w={w_um:g}u l={l_um:g}u"


def mos_instance(name, device, drain, gate, source, bulk, w_um, l_um):
    """One finger of a device as a subcircuit call, and the path of its model instance."""
    model = {"nmos": nmos, "pmos": pmos}[device]
    line = f"X{name} {drain} {gate} {source} {bulk} {model} w={w_um:g}u l={l_um:g}u ng=1"
    return line, f"n.x{name}.n{model}".lower()


# table quantities as sums of the model's operating-point outputs (PSP 103)
# PSP gives a capacitance between two terminals as -dQi/dVj, keeps the overlap and junction
# capacitances apart from the intrinsic ones, and gives every output in the device's own
# polarity. The tests hold these sums to an AC run.
mos_outputs = {
    "id": ((1, "ids"),),
    "gm": ((1, "gm"),),
    "gds": ((1, "gds"),),
    "gmb": ((1, "gmb"),),
    "vth": ((1, "vth"),),
    "vdsat": ((1, "vdss"),),
    "cgg": ((1, "cgg"), (1, "cgsol"), (1, "cgdol")),
    "cgs": ((1, "cgs"), (1, "cgsol")),
    "cgd": ((1, "cgd"), (1, "cgdol")),
    "cdd": ((1, "cdd"), (1, "cgdol"), (1, "cjd")),
    "dqd_dvs": ((-1, "cds"),),
    "vgs_internal": ((1, "vgs"),),
    "vds_internal": ((1, "vds"),),
}

# drawn layers as (layer, datatype)
layers = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "MIM": (36, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# pin shapes and labels, by metal
pins = {
    "Metal1": ((8, 2), (8, 25)),
    "Metal2": ((10, 2), (10, 25)),
    "Metal3": ((30, 2), (30, 25)),
    "Metal4": ((50, 2), (50, 25)),
    "Metal5": ((67, 2), (67, 25)),
}

# rule values in um, named after the kit's rule
grid = 0.005
rules = {
    "Act.a": 0.15,     # activ width
    "Act.b": 0.21,     # activ space
    "Gat.a": 0.13,     # gatpoly width
    "Gat.b": 0.18,     # gatpoly space
    "Gat.c": 0.18,     # gatpoly end cap over activ
    "Gat.d": 0.07,     # gatpoly space to activ
    "Cnt.a": 0.16,     # contact size
    "Cnt.b": 0.18,     # contact space
    "Cnt.b1": 0.20,    # contact space in a large array
    "Cnt.c": 0.07,     # activ enclosure of contact
    "Cnt.d": 0.07,     # gatpoly enclosure of contact
    "Cnt.e": 0.14,     # contact on gatpoly to activ
    "Cnt.f": 0.11,     # contact on activ to gatpoly
    "CntB.h1": 0.05,   # metal1 enclosure of a contact bar
    "pSD.a": 0.31,     # psd width
    "pSD.c1": 0.03,    # psd enclosure of p+ activ in pwell
    "pSD.d": 0.18,     # psd to unrelated n+ activ
    "pSD.j": 0.30,     # psd to nfet gate
    "pSD.n": 0.18,     # psd enclosure of a p-type poly resistor
    "Cnt.g2": 0.09,    # psd overlap of a contact on p+ activ
    "EXT.c": 0.31,     # extblock to psd
    "Sal.c": 0.20,     # salblock extension over gatpoly
    "Sal.d": 0.20,     # salblock to unrelated activ or gatpoly
    "Rppd.a": 0.50,    # rppd width
    "Rppd.c": 0.20,    # salblock to contact
    "Rppd.e": 0.50,    # salblock length
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.e": 0.22,      # wide metal1 space
    "M1.c1": 0.05,     # metal1 end cap over contact
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.e": 0.24,      # wide metal2 space
    "Mx.a": 0.20,      # metal3 and metal4 width
    "Mx.b": 0.21,
    "Mx.e": 0.24,
    "V1.a": 0.19,      # via size, every level up to via3
    "V1.b": 0.22,
    "V1.b1": 0.29,     # via space in an array over 3 by 3
    "V1.c": 0.01,      # metal1 enclosure of via1
    "Vx.c": 0.005,     # lower metal enclosure of via2 and via3
    "Vx.c1": 0.05,     # end cap enclosure of any via
    "V4.a": 0.19,      # via4 size, as the lower vias
    "V4.b": 0.22,
    "V4.b1": 0.29,     # via4 space in an array over 3 by 3
    "M5.a": 0.20,      # metal5 width
    "M5.b": 0.21,
    "M5.e": 0.24,      # metal5 space over 0.39 um wide and 1 um alongside
    "M5.f": 0.60,      # metal5 space over 10 um wide and 10 um alongside
    "MIM.a": 1.14,     # mim width
    "MIM.b": 0.60,     # mim space
    "MIM.c": 0.60,     # metal5 enclosure of mim
    "MIM.d": 0.36,     # mim enclosure of topvia1, and of vmim
    "MIM.e": 0.60,     # topmetal1 space to mim
    "TV1.a": 0.42,     # topvia1 size, and vmim size
    "TV1.b": 0.42,     # topvia1 space
    "TV1.c": 0.10,     # metal5 enclosure of topvia1
    "TV1.d": 0.42,     # topmetal1 enclosure of topvia1
    "TM1.a": 1.64,     # topmetal1 width
    "TM1.b": 1.64,     # topmetal1 space
}

# metal2 to metal5 minimum area, um2
min_metal_area_um2 = 0.144

# rppd head as the kit draws it: gatpoly beyond the body, contact bar inset
rppd_head_um = 0.43
rppd_bar_from_body_um = 0.20
rppd_sheet_ohm = 260.0
rppd_end_ohm_um = 35.0

# limits of one resistor segment and one MIM unit for the sizer
resistor_w_min_um = rules["Rppd.a"]  # Rppd.a of the DRC deck, rppd_minW of the PCell
resistor_l_min_um = 0.50       # rppd_minL of the PCell technology file, sg13g2_tech_mod.json
mim_side_min_um = 1.14         # MIM.a of the DRC deck, cmim_minLW of the PCell
mim_side_max_um = 1000.0       # cmim_maxLW of the PCell
mim_area_min_um2 = 1.30        # MIM.f, which a square at MIM.a misses (1.2996 um2)
mim_area_max_um2 = 5625.0      # MIM.g, a square of 75 um

# cmim_core of capacitors_mod.lib at cap_typ, in F
mim_area_f_um2 = 1.5e-15       # cap_carea
mim_edge_f_um = 40e-18         # CJSW, per um of plate perimeter

# The deck checks Vmim only through MIM.h, so its cuts take the TopVia1 size; they are spaced
# as the kit's PCell spaces them (cont_dist), twice TV1.b.
vmim_space_um = 0.84

guard_ring_contact_pitch_max_um = 1.0

# ranges that layout/mixer.py draws; a sized design outside them is refused
l_max_um = table_l_um[-1]
fingers_max = 128
resistor_w_max_um = 40.0
resistor_l_max_um = 40.0
resistor_segments_max = 64
mim_units_max = 7

# MIM.gR of the kit's deck, the most MIM area on a chip, which sets the most units: four
# capacitors of seven units at the largest side stay under it and eight would not
mim_total_area_max_um2 = 174800.0
