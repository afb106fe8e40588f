"""IHP SG13G2"""

from isobit.kits import pdk_root

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
VDD = 1.2
L_MIN = 0.13
W_MIN = 0.15
GRID = 0.005

# Device sizes are written in metres with a micro suffix
SIZE_SUFFIX = "u"

# Model library sections by process corner
CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
MISMATCH_SUFFIX = "_mismatch"

# Default bound of isobit size on ngspice runs, which fits 20 minutes on 2 cores at
# the 0.75 s that a run of this kit takes there
SIZER_RUNS = 1500

# Lowest points of the crossing studies that the table does not hold, which the sizer adds to its corners
CROSSINGS = (
    {"name": "fs_low_hot", "process": "fs", "vdd": 1.08, "temp": 125},
)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def model_folder():
    return pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"


def model_library():
    return model_folder() / "cornerMOSlv.lib"


def model_lines(process="tt", mismatch=False):
    section = CORNERS[process] + (MISMATCH_SUFFIX if mismatch else "")
    return [f".lib {model_library()} {section}"]


# ngspice name of the model instance inside a device, and its threshold shift parameter
INNER_DEVICE = {NMOS: "n.{path}.n" + NMOS, PMOS: "n.{path}.n" + PMOS}
THRESHOLD_SHIFT = "delvto"


def spiceinit():
    # The PSP models are compiled OSDI modules, so every run folder loads them
    # from its own .spiceinit. A sky130 run must never see these lines.
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return ["set ng_nomodcheck", "set num_threads=1",
            f"setcs sourcepath = ( $sourcepath {model_folder()} )",
            *(f"osdi '{osdi / name}'" for name in OSDI)]


# GDS layers as (layer, datatype), named as in the kit's KLayout layer properties
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "psd": (14, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "m1": (8, 0),
    "m1_label": (8, 25),
    "m1_pin": (8, 2),
    "via1": (19, 0),
    "m2": (10, 0),
    "m2_label": (10, 25),
    "m2_pin": (10, 2),
    "via2": (29, 0),
    "m3": (30, 0),
    "m3_label": (30, 25),
    "m3_pin": (30, 2),
}

LAYER_NAMES = {
    "nwell": "NWell.drawing", "diff": "Activ.drawing", "psd": "pSD.drawing", "poly": "GatPoly.drawing",
    "contact": "Cont.drawing", "m1": "Metal1.drawing", "m1_label": "Metal1.text", "m1_pin": "Metal1.pin",
    "via1": "Via1.drawing", "m2": "Metal2.drawing", "m2_label": "Metal2.text", "m2_pin": "Metal2.pin",
    "via2": "Via2.drawing", "m3": "Metal3.drawing", "m3_label": "Metal3.text", "m3_pin": "Metal3.pin",
}

# Design rules in um, each with its name in the kit's rule table: (value, source, rule).
# The kit asks for the wide space only along a parallel run of more than
# M1_e_cr or Mn_e_cr; the module leaves the run out, so it holds at any run.
RULES = {
    "diff_width": (0.15, "table", "Act_a"),
    "diff_space": (0.21, "table", "Act_b"),
    "diff_past_gate": (0.23, "table", "Act_c"),
    "diff_area": (0.122, "table", "Act_d"),
    "poly_width": (0.13, "table", "Gat_a"),
    "poly_space": (0.18, "table", "Gat_b"),
    "poly_endcap": (0.18, "table", "Gat_c"),
    "poly_diff_space": (0.07, "table", "Gat_d"),
    "poly_area": (0.09, "table", "Gat_e"),
    "poly_tap_space": (0.07, "table", "Gat_d"),
    "contact_size": (0.16, "table", "Cnt_a"),
    "contact_space": (0.18, "table", "Cnt_b"),
    "contact_diff_enclosure": (0.07, "table", "Cnt_c"),
    "contact_diff_enclosure_end": (0.07, "table", "Cnt_c"),
    "contact_tap_enclosure_end": (0.07, "table", "Cnt_c"),
    "contact_poly_enclosure": (0.07, "table", "Cnt_d"),
    "contact_poly_enclosure_end": (0.07, "table", "Cnt_d"),
    "poly_contact_diff_space": (0.14, "table", "Cnt_e"),
    "poly_contact_pdiff_space": (0.14, "table", "Cnt_e"),
    "contact_gate_space": (0.11, "table", "Cnt_f"),
    "psd_contact_space": (0.09, "table", "Cnt_g1"),
    "psd_contact_enclosure": (0.09, "table", "Cnt_g2"),
    "m1_width": (0.16, "table", "M1_a"),
    "m1_space": (0.18, "table", "M1_b"),
    "m1_contact_enclosure": (0.0, "table", "M1_c"),
    "m1_contact_enclosure_end": (0.05, "table", "M1_c1"),
    "m1_area": (0.09, "table", "M1_d"),
    "m1_wide_width": (0.30, "table", "M1_e_w"),
    "m1_wide_space": (0.22, "table", "M1_e"),
    "via_size": (0.19, "table", "V1_a"),
    "via_space": (0.22, "table", "V1_b"),
    "m1_via_enclosure": (0.01, "table", "V1_c"),
    "m1_via_enclosure_end": (0.05, "table", "V1_c1"),
    "m2_width": (0.20, "table", "Mn_a"),
    "m2_space": (0.21, "table", "Mn_b"),
    "m2_via_enclosure": (0.005, "table", "Mn_c"),
    "m2_via_enclosure_end": (0.05, "manual", "Mn.c1"),
    "m2_area": (0.144, "table", "Mn_d"),
    "m2_wide_width": (0.39, "table", "Mn_e_w"),
    "m2_wide_space": (0.24, "table", "Mn_e"),
    "via2_size": (0.19, "table", "Vn_a"),
    "via2_space": (0.22, "table", "Vn_b"),
    "m2_via2_enclosure": (0.005, "table", "Vn_c"),
    "m2_via2_enclosure_end": (0.05, "table", "Vn_c1"),
    "m3_width": (0.20, "table", "Mn_a"),
    "m3_space": (0.21, "table", "Mn_b"),
    "m3_via2_enclosure": (0.005, "table", "Mn_c"),
    "m3_via2_enclosure_end": (0.05, "manual", "Mn.c1"),
    "m3_area": (0.144, "table", "Mn_d"),
    "m3_wide_width": (0.39, "table", "Mn_e_w"),
    "m3_wide_space": (0.24, "table", "Mn_e"),
    "nwell_width": (0.62, "table", "NW_a"),
    "nwell_space": (0.62, "table", "NW_b"),
    "nwell_pdiff_enclosure": (0.31, "table", "NW_c"),
    "nwell_ndiff_space": (0.31, "table", "NW_d"),
    "nwell_ntap_enclosure": (0.24, "table", "NW_e"),
    "nwell_ptap_space": (0.24, "table", "NW_f"),
    "psd_width": (0.31, "table", "pSD_a"),
    "psd_space": (0.31, "table", "pSD_b"),
    "psd_pdiff_enclosure": (0.18, "table", "pSD_c"),
    "psd_ptap_enclosure": (0.03, "table", "pSD_c1"),
    "psd_ndiff_space": (0.18, "table", "pSD_d"),
    "psd_ntap_space": (0.03, "table", "pSD_d1"),
    "psd_pgate_enclosure": (0.30, "table", "pSD_i"),
    "psd_ngate_space": (0.30, "table", "pSD_j"),
    "psd_area": (0.25, "table", "pSD_k"),
    "tap_distance": (20.0, "table", "LU_b"),
}

# Leaf cell layers by role, each as (key of LAYERS, prefix of its names in
# RULES). With no local interconnect, Metal1 carries the contact stubs and
# bridges, Metal2 the tracks and rails, and Metal3 the bitlines.
CELL_ROLES = {
    "cut": ("contact", "contact"),
    "local": ("m1", "m1"),
    "hop": ("via1", "via"),
    "track": ("m2", "m2"),
    "step": ("via2", "via2"),
    "bitline": ("m3", "m3"),
    "tap": ("diff", "diff"),
}

# Implant of each leaf cell region, and the rules that hold a pSD edge away
# from the region's diffusion, gates and contacts. NMOS and the n-well tap
# take no implant layer, because the kit makes N+ wherever pSD is not drawn.
CELL_IMPLANTS = {
    "ptap": ("psd", {"diff": "psd_ptap_enclosure", "cut": "psd_contact_enclosure"}),
    "nmos": (None, {"diff": "psd_ndiff_space", "gate": "psd_ngate_space", "cut": "psd_contact_space"}),
    "pmos": ("psd", {"diff": "psd_pdiff_enclosure", "gate": "psd_pgate_enclosure", "cut": "psd_contact_enclosure"}),
    "ntap": (None, {"diff": "psd_ntap_space", "cut": "psd_contact_space"}),
}


def rule(name):
    return RULES[name][0]
