"""SkyWater SKY130"""

from isobit.kits import pdk_root

NAME = "sky130"
SIGNOFF_KIT = "sky130"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
VDD = 1.8
L_MIN = 0.15
W_MIN = 0.42
GRID = 0.005

# Cells that the layout generator draws on this kit
LAID_CELLS = ("dice_cell", "ref6t", "wlatch", "olatch", "sense", "dice_col", "wldriver", "dice8x8")

# Second-metal lines of the read rows of dice_col, in um from the column's left edge. The sense leaf is
# placed once as drawn and once mirrored, so each of its vias must clear the lines of both placements.
READ_PLAN = {
    "sense_vias": {"SAE": (0.860, 4.300), "OUT": 3.800, "OUT_": 4.400},
    "lines": {"SAE": 4.300, "SP": 4.750, "Q0_": 1.300, "Q1_": 2.175, "VSS": 3.320},
    "olatch0_clock": 0.560,
}

# Model library sections by process corner
CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
MISMATCH_SUFFIX = "_mm"

# Default bound of isobit size on ngspice runs, which fits 20 minutes on 2 cores at
# the 0.4 s that a run of this kit takes there
SIZER_RUNS = 2900

# Lowest points of the crossing studies that the table does not hold, which the sizer adds to its corners
CROSSINGS = (
    {"name": "fs_low_hot", "process": "fs", "vdd": 1.62, "temp": 125},
    {"name": "fs_low_cold", "process": "fs", "vdd": 1.62, "temp": -40},
    {"name": "sf_low_hot", "process": "sf", "vdd": 1.62, "temp": 125},
    {"name": "sf_high_hot", "process": "sf", "vdd": 1.98, "temp": 125},
)


def model_library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def model_lines(process="tt", mismatch=False):
    section = CORNERS[process] + (MISMATCH_SUFFIX if mismatch else "")
    return [f".lib {model_library()} {section}"]


def spiceinit():
    return ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


# ngspice name of the model instance inside a device, and its threshold shift parameter
INNER_DEVICE = {NMOS: "m.{path}.m" + NMOS, PMOS: "m.{path}.m" + PMOS}
THRESHOLD_SHIFT = "delvto"


# GDS layers as (layer, datatype), named as in the kit's KLayout layer properties
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1_label": (68, 5),
    "m1_pin": (68, 16),
    "via1": (68, 44),
    "m2": (69, 20),
    "m2_label": (69, 5),
    "m2_pin": (69, 16),
    "via2": (69, 44),
    "m3": (70, 20),
    "m3_label": (70, 5),
    "m3_pin": (70, 16),
}

# The layer names of the kit's KLayout layer properties, for the tests
LAYER_NAMES = {
    "nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing", "psdm": "psdm.drawing",
    "nsdm": "nsdm.drawing", "poly": "poly.drawing", "licon": "licon1.drawing", "npc": "npc.drawing",
    "li": "li1.drawing", "li_label": "li1.label", "mcon": "mcon.drawing", "m1": "met1.drawing",
    "m1_label": "met1.label", "m1_pin": "met1.pin", "via1": "via.drawing", "m2": "met2.drawing",
    "m2_label": "met2.label", "m2_pin": "met2.pin",
    "via2": "via2.drawing", "m3": "met3.drawing", "m3_label": "met3.label", "m3_pin": "met3.pin",
}

# Design rules in um, each with where the kit states it: (value, deck, rule)
RULES = {
    "diff_width": (0.15, "klayout", "difftap.1_a"),
    "diff_space": (0.27, "klayout", "difftap.3"),
    "tap_width": (0.15, "klayout", "difftap.1_c"),
    "poly_width": (0.15, "klayout", "poly.1a"),
    "poly_space": (0.21, "klayout", "poly.2"),
    "poly_endcap": (0.13, "magic", "poly.8"),
    "diff_past_gate": (0.25, "magic", "poly.7"),
    "poly_diff_space": (0.075, "magic", "poly.4"),
    "licon_size": (0.17, "klayout", "licon.3"),
    "licon_space": (0.17, "klayout", "licon.2"),
    "licon_gate_space": (0.055, "magic", "licon.11"),
    "licon_diff_enclosure": (0.04, "magic", "licon.5a"),
    "licon_diff_enclosure_end": (0.06, "magic", "licon.5c"),
    "licon_tap_enclosure_end": (0.12, "magic", "licon.7"),
    "licon_poly_enclosure": (0.05, "magic", "licon.8"),
    "licon_poly_enclosure_end": (0.08, "magic", "licon.8a"),
    "poly_licon_diff_space": (0.19, "magic", "licon.14"),
    "npc_licon_enclosure": (0.1, "klayout_full", "licon.15"),
    "npc_width": (0.27, "klayout", "npc.1"),
    "npc_space": (0.27, "klayout", "npc.2"),
    "npc_diff_licon_space": (0.09, "klayout", "licon.4"),
    "li_width": (0.17, "klayout", "li.1"),
    "li_space": (0.17, "klayout", "li.3"),
    "li_licon_enclosure_end": (0.08, "magic", "li.5"),
    "li_licon_enclosure": (0.0, "klayout_cover", "licon.4"),
    "li_mcon_enclosure": (0.0, "klayout_cover", "ct.4"),
    "li_mcon_enclosure_end": (0.0, "klayout_cover", "ct.4"),
    "li_area": (0.0561, "magic", "li.6"),
    "mcon_size": (0.17, "magic", "mcon.1"),
    "mcon_space": (0.19, "klayout", "ct.2"),
    "m1_mcon_enclosure": (0.03, "klayout", "791_m1.4"),
    "m1_mcon_enclosure_end": (0.06, "magic", "met1.5"),
    "m1_width": (0.14, "klayout", "m1.1"),
    "m1_space": (0.14, "klayout", "m1.2"),
    "m1_area": (0.083, "magic", "met1.6"),
    "m1_wide_width": (3.0, "klayout", "m1.3ab"),
    "m1_wide_space": (0.28, "klayout", "m1.3ab"),
    "via_size": (0.15, "klayout", "via.1a_a"),
    "via_space": (0.17, "klayout", "via.2"),
    "m1_via_enclosure": (0.055, "klayout", "via.4a"),
    "m1_via_enclosure_end": (0.085, "klayout", "via.5a"),
    "m2_via_enclosure": (0.055, "klayout", "m2.4"),
    "m2_via_enclosure_end": (0.085, "klayout", "m2.5"),
    "m2_width": (0.14, "klayout", "m2.1"),
    "m2_space": (0.14, "klayout", "m2.2"),
    "m2_area": (0.0676, "magic", "met2.6"),
    "m2_wide_width": (3.0, "klayout", "m2.3ab"),
    "m2_wide_space": (0.28, "klayout", "m2.3ab"),
    "via2_size": (0.2, "klayout", "via2.1a_a"),
    "via2_space": (0.2, "klayout", "via2.2"),
    "m2_via2_enclosure": (0.04, "klayout", "via2.4"),
    "m2_via2_enclosure_end": (0.085, "klayout", "via2.5"),
    "m3_via2_enclosure": (0.065, "klayout", "m3.4"),
    "m3_via2_enclosure_end": (0.065, "klayout", "m3.4"),
    "m3_width": (0.3, "klayout", "m3.1"),
    "m3_space": (0.3, "klayout", "m3.2"),
    "m3_area": (0.24, "klayout", "m3.6"),
    "nwell_width": (0.84, "klayout", "nwell.1"),
    "nwell_space": (1.27, "klayout", "nwell.2a"),
    "nwell_pdiff_enclosure": (0.18, "magic", "diff/tap.8"),
    "nwell_ndiff_space": (0.34, "magic", "diff/tap.9"),
    "nwell_ntap_enclosure": (0.18, "magic", "diff/tap.10"),
    "implant_diff_enclosure": (0.125, "magic", "nsd.5a"),
    "implant_width": (0.38, "klayout", "nsdm.2"),
    "implant_space": (0.38, "klayout", "nsdm.1"),
    "poly_tap_space": (0.055, "magic", "poly.5"),
    "poly_licon_pdiff_space": (0.235, "magic", "licon.9 + psdm.5a"),
}

# Leaf cell layers by role, each as (key of LAYERS, prefix of its names in RULES)
CELL_ROLES = {
    "cut": ("licon", "licon"),
    "local": ("li", "li"),
    "hop": ("mcon", "mcon"),
    "track": ("m1", "m1"),
    "step": ("via1", "via"),
    "bitline": ("m2", "m2"),
    "lift": ("via2", "via2"),
    "strap": ("m3", "m3"),
    "tap": ("tap", "tap"),
    "cover": ("npc", "npc"),
}

# Implant of each leaf cell region, and the rules that hold an implant edge
# away from the region's diffusion, gates and contacts
CELL_IMPLANTS = {
    "ptap": ("psdm", {"diff": "implant_diff_enclosure"}),
    "nmos": ("nsdm", {"diff": "implant_diff_enclosure"}),
    "pmos": ("psdm", {"diff": "implant_diff_enclosure"}),
    "ntap": ("nsdm", {"diff": "implant_diff_enclosure"}),
}


def rule(name):
    return RULES[name][0]
