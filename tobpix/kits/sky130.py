"""SKY130 (sky130A) layers, drawing rules, devices and levels."""

NAME = "sky130"
PDK = "sky130A"
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "diode": (81, 23),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# text and pin purposes of the routing layers
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# Drawing rules in um that the generator reads. Where the deck allows less, the generator keeps
# a few nm more so that every shape stays on the 5 nm grid after centring.
RULES = {
    "grid": 0.005,
    "poly.width": 0.15,
    "mos.width": 0.42,
    "poly.endcap": 0.13,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclosure": 0.06,
    "licon.tap_enclosure": 0.12,
    "licon.gate_space": 0.055,
    "licon.poly_enclosure": 0.08,
    "licon.npc_enclosure": 0.1,
    "li.licon_extension": 0.08,
    "met4.via3_enclosure": 0.065,
    "capm.width": 1.0,
    "capm.met3_enclosure": 0.14,
    "capm.via3_enclosure": 0.14,
    "nwell.space": 1.27,
    "implant.enclosure": 0.125,
}

# the deck's names for the rules that primitive sizes are checked against
RULE_NAMES = {
    "poly.width": "poly.1a",
    "mos.width": "difftap.2",
    "capm.width": "capm.1",
}

# metal stack, and for each step up the cut, its size and the landing pads (x, y) below and
# above it; rails run in y, so the pads are narrow in x
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    ("li", "met1"): ("mcon", 0.17, (0.33, 0.33), (0.32, 0.32)),
    ("met1", "met2"): ("via", 0.15, (0.26, 0.32), (0.26, 0.32)),
    ("met2", "met3"): ("via2", 0.2, (0.28, 0.37), (0.5, 0.5)),
    ("met3", "met4"): ("via3", 0.2, (0.5, 0.5), (0.5, 0.5)),
}

# device kinds of the topology and the kit's names
DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "photodiode": "sky130_fd_pr__diode_pd2nw_05v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Instance parameters by the kit subcircuits' own names. ngspice keeps a parameter's default
# silently where a name is wrong (pj for perim was one). Transistor widths and lengths are in um
# because the kit's models carry scale=1e-6; the diode takes area in um2 and perimeter in um.
PARAMETERS = {
    "nmos": {"w": "W", "l": "L"},
    "pmos": {"w": "W", "l": "L"},
    "photodiode": {"area": "area", "perimeter": "perim"},
    "mim": {"width": "W", "length": "L"},
}
MODEL_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

LEVELS = {
    "vdd": 1.8,
    "vdd_range": (1.62, 1.98),
    "vnw": 1.2,
    "vcom": 0.85,
    "vrst": 0.25,
    "int_swing": 0.26,
    "vref": 0.15,
    "out_swing": 1.4,
    "temperature_range": (-40, 85),
}
