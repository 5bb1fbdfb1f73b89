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

# Drawing rules in um. Where the deck allows less, the generator keeps a few nm
# more so that every shape stays on the 5 nm grid after centring.
RULES = {
    "grid": 0.005,
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.endcap": 0.13,
    "poly.diff_space": 0.075,
    "diff.width": 0.15,
    "diff.space": 0.27,
    "tap.diff_space": 0.13,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclosure": 0.06,
    "licon.tap_enclosure": 0.12,
    "licon.gate_space": 0.055,
    "licon.poly_enclosure": 0.08,
    "licon.npc_enclosure": 0.1,
    "licon.poly_diff_space": 0.19,
    "li.width": 0.17,
    "li.space": 0.17,
    "li.licon_extension": 0.08,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enclosure": 0.06,
    "met1.area": 0.083,
    "via.size": 0.15,
    "via.space": 0.17,
    "met1.via_enclosure": 0.085,
    "met2.via_enclosure": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "met2.via2_enclosure": 0.085,
    "met3.via2_enclosure": 0.065,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "via3.size": 0.2,
    "via3.space": 0.2,
    "met3.via3_enclosure": 0.09,
    "met4.via3_enclosure": 0.065,
    "met4.width": 0.3,
    "met4.space": 0.3,
    "capm.width": 1.0,
    "capm.space": 0.84,
    "capm.met3_enclosure": 0.14,
    "capm.via3_enclosure": 0.14,
    "capm.met3_space": 1.34,
    "capm.density": 2.0,  # fF/um2
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.pdiff_enclosure": 0.18,
    "nwell.ntap_enclosure": 0.18,
    "nwell.ndiff_space": 0.34,
    "nwell.ptap_space": 0.13,
    "implant.enclosure": 0.125,
    "implant.width": 0.38,
    "implant.space": 0.38,
    "npc.width": 0.27,
    "npc.space": 0.27,
    "diode.min_area": 0.0,
}

# device kinds of the topology and the kit's names
DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "photodiode": "sky130_fd_pr__diode_pd2nw_05v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Transistor widths and lengths are passed in um because the kit's models carry
# scale=1e-6. The diode takes area in um2 and perimeter in um for the same reason.
MODEL_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

LEVELS = {
    "vdd": 1.8,
    "vdd_range": (1.62, 1.98),
    "vnw": 1.2,
    "vcom": 1.2,
    "vrst": 0.25,
    "int_swing": 0.2,
    "vref": 0.45,
    "out_swing": 0.85,
    "temperature_range": (-40, 85),
}
