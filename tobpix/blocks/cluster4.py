"""tobpix_cluster4: four pixels on one bus, the cluster half of the zero-biased buffer, the reset and the follower."""

import math

from ..primitives import devices as dev
from ..primitives.canvas import Canvas, DrawingError, Rect
from ..topology import Device, Topology, mos
from .floor import SOURCE_DROP, TAP_HEIGHT, TRACK, Access, Floor

NAME = "tobpix_cluster4"

PORTS = ["VDDPIX", "VSS", "VNW", "VCOM", "VRST", "PBIAS", "PCAS", "NCAS", "TAIL",
         "SEL1", "SEL2", "SEL3", "SEL4", "SEL1B", "SEL2B", "SEL3B", "SEL4B", "PREB", "AZ", "RST", "RSEL",
         "COL", "PD1", "PD2", "PD3", "PD4", "BUS", "INT"]

# sizes in um, set with the pixel bench; the photodiode is a square with staircase corner cuts
SIZES = {
    "photodiode": {"side": 5.5, "clip": 0.8, "step": 0.1},
    "MRI": (0.42, 1.0),
    "MCL": (0.42, 0.5),
    "MPRE": (0.42, 0.5),
    "MIN": (0.42, 1.0),
    "M1": (2.0, 2.0),
    "M1C": (2.0, 1.0),
    "ML": (2.0, 4.0),
    "MLC": (2.0, 2.0),
    "SAZ": (0.42, 0.15),
    "SAZG": (0.42, 0.5),
    "SAZN": (0.42, 0.15),
    "MRST": (0.42, 1.0),
    "MP1": (4.0, 0.5, 2),
    "MRSEL": (1.0, 0.15),
    "INVN": (0.42, 0.15),
    "INVP": (0.42, 0.15),
    "CAZ": (9.0, 5.6),
    "CINT": (4.0, 4.0),
}


def topology(sizes=None):
    return _topology(sizes or SIZES)


def _topology(s):
    pd = s["photodiode"]
    devices = []

    # Pixels. A deselected anode is clamped to VNW, because a lit one would otherwise rise on its
    # own capacitance through the next pixel's window and couple into BUS, AZG and INT.
    for k in range(1, 5):
        devices.append(Device(f"PD{k}", "photodiode", {"anode": f"PD{k}", "cathode": "VNW"}, dict(pd)))
        devices.append(mos(f"MRI{k}", "pmos", "BUS", f"SEL{k}", f"PD{k}", "VNW", *s["MRI"]))
        devices.append(mos(f"MCL{k}", "pmos", f"PD{k}", f"SEL{k}B", "VNW", "VNW", *s["MCL"]))

    # bus precharge and common-gate device
    devices.append(mos("MPRE", "pmos", "BUS", "PREB", "VNW", "VNW", *s["MPRE"]))
    devices.append(mos("MIN", "pmos", "INT", "G", "BUS", "VNW", *s["MIN"]))

    # gain-stage half: input, cascode, cascoded load
    devices.append(mos("M1", "nmos", "N1", "AZG", "TAIL", "VSS", *s["M1"]))
    devices.append(mos("M1C", "nmos", "G", "NCAS", "N1", "VSS", *s["M1C"]))
    devices.append(mos("ML", "pmos", "N2", "PBIAS", "VDDPIX", "VDDPIX", *s["ML"]))
    devices.append(mos("MLC", "pmos", "G", "PCAS", "N2", "VDDPIX", *s["MLC"]))

    # Auto-zero: C_AZ from the bus to M1's gate. While AZ is asserted SAZ holds M1's gate at VCOM,
    # the gate of the column's M2, and the SAZG-SAZN pair joins G to PBIAS, so the load carries
    # exactly M1's current and the column's capacitor stores its gate voltage. The pair's offset is
    # then held on PBIAS, and the junctions on AZG see only what the loop moves AZG by. PBIAS falls
    # to 0.49 V at -40 C and 1.62 V, too low for the pfet alone to pass; the nfet's drain junction
    # also draws out of PBIAS about what the pfet's leaks in from the VNW well at 85 C.
    for name in ("CAZ1", "CAZ2"):
        devices.append(Device(name, "mim", {"top": "AZG", "bottom": "BUS"}, {"width": s["CAZ"][0], "length": s["CAZ"][1]}))
    devices.append(mos("SAZ", "pmos", "AZG", "AZB", "VCOM", "VCOM", *s["SAZ"]))
    devices.append(mos("SAZG", "pmos", "PBIAS", "AZB", "G", "VNW", *s["SAZG"]))
    devices.append(mos("SAZN", "nmos", "PBIAS", "AZ", "G", "VSS", *s["SAZN"]))

    # Reset to VRST, with no dummy: the drain junctions of MRST and MIN, both of minimum width,
    # then leak about equally into and out of INT at 85 C.
    devices.append(mos("MRST", "nmos", "INT", "RST", "VRST", "VSS", *s["MRST"]))
    devices.append(Device("CINT", "mim", {"top": "INT", "bottom": "VSS"}, {"width": s["CINT"][0], "length": s["CINT"][1]}))

    # follower in its own well, row select
    devices.append(mos("MP1", "pmos", "VSS", "INT", "SF", "SF", *s["MP1"]))
    devices.append(mos("MRSEL", "pmos", "COL", "RSEL", "SF", "SF", *s["MRSEL"]))

    # auto-zero complement
    devices.append(mos("MIAZN", "nmos", "AZB", "AZ", "VSS", "VSS", *s["INVN"]))
    devices.append(mos("MIAZP", "pmos", "AZB", "AZ", "VDDPIX", "VDDPIX", *s["INVP"]))

    return Topology(NAME, list(PORTS), devices)


# floorplan, um
STRIP = 6.4  # width of the VNW well that holds the photodiodes
PHOTODIODE_X = 0.5
MRI_Y = 6.5  # select switch diffusion above its photodiode, within the slot
ROW_PITCH = 0.9
SECOND_ROW = {0: "PREB", 1: "RSEL", 2: "AZ", 3: "RST"}
# The anode clamp sits above its select switch, its gate pad on the slot's third row line (SELkB).
# Its anode end drops to the switch in met1, and its VNW end, drawn as the drain, takes a stub at
# the height of MPRE's VNW stub, with a tap of its own beside it for the well.
CLAMP_X = 0.7
CLAMP_Y = 8.3
CLAMP_DROP = 0.5
CLAMP_TAP = (0.6, 7.6, 1.05)
# Slots whose clamp line takes the second row and whose second-row net the third, the clamp's gate
# dropping to it over a met2 jog. RST's line then sits one pitch further from the select switch's
# BUS stub, with SEL4B, quiet in the window, between them.
LOWERED_CLAMPS = {3}
# devices in the spare room of a slot: diffusion bottom within the slot
GAP_DEVICES = {0: ("MPRE", 8.3), 2: ("MIN", 7.2), 3: ("SAZG", 9.42)}
# gates brought up to met3 and across to their rail, clear of the drain stub below them
RAISED_GATES = {"SAZG"}
# Gate stubs that leave their pad this far up, in um, over a met2 jog (the strip has no met2
# rails). MIN's G stub would otherwise run beside its INT stub to the INT rail, and every move of G
# couples into INT and BUS (the dark frame's tail).
JOGGED = {"MIN": 1.0}
# gap devices with a VSS wire across the channel above their gate stub
GUARDED_GATES = {"MPRE"}
# MPRE is drawn with its BUS end as the source, so that the stub of its VNW end runs between the
# BUS and PREB stubs.
SWAPPED = {"MPRE"}

# Met2 tracks from the strip rightwards; nets of one track part along it. Every rail of the
# femtoampere nodes (BUS, G, AZG, INT) has DC rails on both sides, and the logic rails sit
# right of the devices, so no stub of a logic net crosses a quiet node. VNW comes first, since
# across the strip, which has no met2, the next rail is the column line of the block alongside.
# PREB is the exception: its rail only joins MPRE's gate to the row line, so it takes the INT
# track, far below INT. G's rail is an edge track, past the logic rails, because any stub of AZG
# that crosses it feeds G back to M1's floating gate and caps the loop gain.
TRACKS = [
    ["VNW"], ["BUS"], ["VSS"], ["PBIAS"], ["PREB", "INT"], ["VCOM"], ["AZG"], ["VRST"],
    ["PCAS"], ["NCAS"],
    ["N2", "N1", "SF"], ["RST"], ["AZB"], ["AZ"], ["RSEL"],
]
# Edge tracks past C_AZ's plates: G's rail there couples no move of G into BUS, and TAIL, which
# moves little, keeps G and COL away from the next cluster's photodiode anodes across the edge.
EDGE_TRACKS = [["VDDPIX"], ["COL"], ["G"], ["TAIL"]]
COLUMN_NETS = ["VDDPIX", "VCOM", "VRST", "PBIAS", "PCAS", "NCAS", "TAIL", "COL"]

# Right-hand column, bottom up: a well with its tap, or bare substrate, and its bands. A number
# is extra room in um before the next band. The start and the room are set by hand against the
# strip and the plates: the room before M1 puts the G drains of M1C and SAZN in the gap between
# C_AZ's plates, and the room after SAZ keeps MRST's stubs clear of MIN's G stub. The room under
# the column is spare.
COLUMN_X = 10.0
COLUMN_Y = 4.415
COLUMN = [
    ("ntap", "VDDPIX", ["ML", 0.08, "MLC"]),
    (None, "VSS", [1.75, "M1", "M1C", "SAZN"]),
    ("ntap", "VCOM", [0.83, "SAZ", 3.06]),
    (None, "VSS", ["MIAZN"]),
    ("ntap", "VDDPIX", ["MIAZP", 1.74]),
    (None, "VSS", ["MRST"]),
    ("ntap", "SF", ["MP1", "MRSEL"]),
]
# Drain on the left where the drain is a quiet node and the gate a logic net, so that their
# stubs leave in opposite directions.
MIRRORED = {"SAZ", "SAZN", "MRST"}
SHIFTED = {}
SOURCE_DROPS = {}

MIM_SLOTS = {"CAZ1": 0, "CAZ2": 1, "CINT": 2}
# A bottom plate that moves gets VSS lines between it and the row lines on either side, and its
# top plate lands beside the strip, under the next photodiode, rather than between plate and shield.
SHIELDED = {"CAZ1", "CAZ2"}
SHIELD = "VSS"
LINE = 0.3  # met3 row lines and shields
LINE_GAP = 0.4  # between met3 lines, whose via pads stand 0.1 proud
PAD = 0.5  # via landing pads
MIM_SPACE = 1.34  # capm.11: capm to unrelated met3
PLATE_SPACE = 1.2  # capm.2b: the bottom plate's met3 to unrelated met3
LANDING = 0.5  # bottom plate's via2 with its pad, below the capm: Magic draws the cut 0.28 wide (capm.8)
MIN_PITCH = 10.8  # a photodiode, its switch, a gap device and a tap


def draw(kit, topo=None):
    """Lay out the cluster from its topology; returns the canvas."""
    topo = topo or topology()
    c = Canvas(kit, topo.name)
    floor = Floor(c)
    pd = topo.device("PD1").size
    tracks_x = STRIP + 0.15

    # Right-hand column of bands, bottom up; the substrate is tapped along the rail channel.
    # Wells keep half the N-well spacing from the block's edges, so clusters abut on every side.
    edge = kit.RULES["nwell.space"] / 2
    wells = []
    y = max(COLUMN_Y, edge + 0.3)
    for tap_kind, tap_net, bands in COLUMN:
        start = y
        names = [band for band in bands if isinstance(band, str)]
        if tap_kind:
            width = max(max(dev_width(kit, topo.device(n)) for n in names), 1.0)
            y = floor.tap(tap_kind, tap_net, COLUMN_X, COLUMN_X + width, y)
        for band in bands:
            if not isinstance(band, str):
                y += band
                continue
            device = topo.device(band)
            drop = SOURCE_DROPS.get(band, SOURCE_DROP)
            y = floor.mos(device, COLUMN_X + SHIFTED.get(band, 0.0), y + 0.165 + drop, source_drop=drop, mirror=band in MIRRORED)
        if tap_kind:
            drawn = [floor.drawn[n].diffusion for n in names]
            top = max(d.y1 for d in drawn)
            x0 = min([COLUMN_X] + [d.x0 for d in drawn])
            x1 = max(max(d.x1 for d in drawn), COLUMN_X + width)
            wells.append(c.rect("nwell", x0 - 0.3, start - 0.3, x1 + 0.3, top + 0.3))
    column_top = max(y, wells[-1].y1 + edge)

    # Slots of the photodiode strip. A slot that holds a MiM holds its plate, and the shields of
    # a shielded plate, between its second row line and the next slot's select line.
    needs = [MIN_PITCH, column_top / 4]
    for name in MIM_SLOTS:
        needs.append(2 * ROW_PITCH + mim_stack(kit, topo.device(name), name in SHIELDED)["next"])
    pitch = math.ceil(max(needs) * 100 - 1e-6) / 100
    height = 4 * pitch

    rows = {}
    for k in range(4):
        y0 = k * pitch
        mri = topo.device(f"MRI{k + 1}")
        anode_x = PHOTODIODE_X + 1.1
        diode = dev.photodiode(c, PHOTODIODE_X, y0 + 0.5, pd["side"], pd["clip"], pd["step"], anode_x)
        floor.mos(mri, anode_x - 0.145, y0 + MRI_Y, source_drop=0.3)
        switch = floor.drawn[mri.name].diffusion
        c.rect("psdm", switch.x0 - 0.125, y0 + 0.5 + pd["side"], switch.x1 + 0.125, switch.y0)
        c.rect("li", anode_x - 0.085, diode["anode"].y0, anode_x + 0.085, y0 + MRI_Y + 0.1)

        # the pixel's anode is a test port, not a rail
        source = floor.access.pop(f"PD{k + 1}")[0]
        c.port(f"PD{k + 1}", Rect("met1", source.x - 0.16, source.y - 0.16, source.x + 0.16, source.y + 0.16))

        # select gate straight up to its row line
        gate = floor.access.pop(f"SEL{k + 1}")[0]
        dev.via(c, gate.x, gate.y, "met1", "met3")
        rows[f"SEL{k + 1}"] = gate.y
        rows[SECOND_ROW[k]] = gate.y + (2 if k in LOWERED_CLAMPS else 1) * ROW_PITCH

        # anode clamp
        clamp = topo.device(f"MCL{k + 1}")
        floor.mos(clamp, CLAMP_X, y0 + CLAMP_Y, source_drop=CLAMP_DROP, mirror=True, swap=True)
        tap_x0, tap_y, tap_x1 = CLAMP_TAP
        dev.tap(c, "ntap", tap_x0, y0 + tap_y, tap_x1, y0 + tap_y + TAP_HEIGHT)
        anode = floor.access.pop(clamp.nets["d"])[0]
        c.rect("met1", min(anode.x, source.x) - 0.07, source.y, max(anode.x, source.x) + 0.07, anode.y)
        gate = floor.access.pop(clamp.nets["g"])[0]
        if abs(gate.y - rows[f"SEL{k + 1}"] - 2 * ROW_PITCH) > 1e-6:
            raise DrawingError(f"the gate of {clamp.name} does not reach the slot's third row line")
        line = gate.y - (ROW_PITCH if k in LOWERED_CLAMPS else 0.0)
        if k in LOWERED_CLAMPS:
            dev.via(c, gate.x, gate.y, "met1", "met2")
            c.rect("met2", gate.x - 0.07, line, gate.x + 0.07, gate.y)
            dev.via(c, gate.x, line, "met2", "met3")
        else:
            dev.via(c, gate.x, gate.y, "met1", "met3")
        rows[clamp.nets["g"]] = line

        if k in GAP_DEVICES:
            name, gap_y = GAP_DEVICES[k]
            device = topo.device(name)
            # right-aligned for short stubs, its implant 0.38 um from the channel's tap (psdm.1)
            floor.mos(device, STRIP - 0.4 - dev_width(kit, device), y0 + gap_y, swap=name in SWAPPED)
            if name in JOGGED:
                net = device.nets["g"]
                pad = next(a for a in floor.access[net] if abs(a.x - floor.drawn[name].gate.cx) < 1e-6)
                floor.access[net].remove(pad)
                dev.via(c, pad.x, pad.y, "met1", "met2")
                dev.via(c, pad.x, pad.y + JOGGED[name], "met1", "met2")
                c.rect("met2", pad.x - 0.07, pad.y, pad.x + 0.07, pad.y + JOGGED[name])
                floor.access[net].append(Access(net, pad.x, pad.y + JOGGED[name]))
        floor.tap("ntap", "VNW", PHOTODIODE_X + 0.1, PHOTODIODE_X + pd["side"] - 0.1, y0 + pitch - 0.6)
    c.rect("nwell", 0, 0, STRIP, height)

    # substrate taps along the rail channel, for latch-up distance from the pixel wells
    column = dev.tap(c, "ptap", STRIP + 0.25, 0.35, STRIP + 0.66, height - 0.35)
    floor.pad("VSS", column.cx, 0.75)

    # row-line nets reach their rails by via2
    for net, y_row in rows.items():
        if not net.startswith("SEL"):
            floor.access[net].append(Access(net, 0, y_row, "met3"))

    # raised gates land on their rail from a met3 strap
    raised = {}
    for name in RAISED_GATES:
        net = topo.device(name).nets["g"]
        pad = next(a for a in floor.access[net] if abs(a.x - floor.drawn[name].gate.cx) < 1e-6)
        floor.access[net].remove(pad)
        dev.via(c, pad.x, pad.y, "met1", "met3")
        floor.access[net].append(Access(net, 0, pad.y, "met3"))
        raised[name] = pad
    guards = [floor.drawn[name].gate.cy + 0.46 for name in GUARDED_GATES]

    # MiM plates and their shields, stacked up from the slot's second row line
    stacks, shields, landings = {}, [], {}
    for name, k in MIM_SLOTS.items():
        cap = topo.device(name)
        stack = {key: rows[f"SEL{k + 1}"] + 2 * ROW_PITCH + y for key, y in mim_stack(kit, cap, name in SHIELDED).items()}
        stacks[name] = stack
        floor.access[cap.nets["bottom"]].append(Access(cap.nets["bottom"], 0, stack["bottom"] - LANDING + PAD / 2, "met3"))
        if name in SHIELDED:
            shields += [stack["low"], stack["high"]]
            landings[name] = Access(cap.nets["top"], 0, (k + 1) * pitch + 0.5 - PAD / 2 - 0.05)
            floor.access[cap.nets["top"]].append(landings[name])
        else:
            floor.access[cap.nets["top"]].append(Access(cap.nets["top"], 0, stack["top"], "met3"))
    for y in shields:
        floor.access[SHIELD].append(Access(SHIELD, 0, y, "met3"))

    spans = {net: (0.0, height) for net in COLUMN_NETS + ["VNW", "VSS"]}
    rails_end = floor.assign(TRACKS, tracks_x, spans)
    right = max(rails_end + TRACK / 2, max(well.x1 for well in wells) + kit.RULES["nwell.space"])
    # G's rail runs past C_AZ's bottom plate, which would couple every move of G into BUS
    plates = PHOTODIODE_X + pd["side"] + 0.2 + max(topo.device(name).size["width"] for name in SHIELDED)
    plates += kit.RULES["capm.met3_enclosure"]
    right = max(right, plates + 0.14 + (len(EDGE_TRACKS) - 1) * TRACK + 0.2)
    # the next block's strip has no met2 near its edge, so the edge tracks come within 0.2 um of it
    floor.assign(EDGE_TRACKS, right - 0.2 - (len(EDGE_TRACKS) - 1) * TRACK, spans)

    # VSS strap along the bottom edge, so that abutted clusters share their ground in metal
    floor.access["VSS"] += [Access("VSS", 0.0, 0.2), Access("VSS", right, 0.2)]

    # guard wires across the channel
    for y in guards:
        floor.access["VSS"] += [Access("VSS", tracks_x, y), Access("VSS", right - 0.2, y)]

    # row lines and shields across the block
    for net, y_row in rows.items():
        rows[net] = c.rect("met3", 0, y_row - 0.15, right, y_row + 0.15)
    for y in shields:
        c.rect("met3", 0, y - LINE / 2, right, y + LINE / 2)
    for name, pad in raised.items():
        rail = floor.rails[topo.device(name).nets["g"]]
        c.rect("met3", pad.x - PAD / 2, pad.y - LINE / 2, rail.x + PAD / 2, pad.y + LINE / 2)

    for name, stack in stacks.items():
        cap = topo.device(name)
        low = floor.rails[cap.nets["bottom"]].x
        high = floor.rails[cap.nets["top"]].x
        # against the strip, clear of the photodiodes, whose slots the plate overlaps in y
        x0 = PHOTODIODE_X + pd["side"] + 0.2
        mim = dev.mim(c, x0, stack["bottom"], cap.size["width"], cap.size["length"])
        # plates land on rails under them, but a shielded top plate lands beside the strip
        nets = [cap.nets["bottom"]] if name in landings else [cap.nets["bottom"], cap.nets["top"]]
        if max(floor.rails[net].x for net in nets) > x0 + cap.size["width"] - 0.45:
            raise DrawingError(f"{name} does not reach the rails of {' and '.join(nets)}")
        if name in landings:
            landing = landings[name]
            if not mim["top"].y0 + PAD / 2 <= landing.y <= mim["top"].y1 - PAD / 2:
                raise DrawingError(f"the top plate of {name} does not reach its landing under the next photodiode")
            landing.x = mim["bottom"].x0 - PLATE_SPACE - PAD / 2
            dev.via(c, landing.x, landing.y, "met1", "met4")
            c.rect("met4", landing.x - PAD / 2, landing.y - PAD / 2, mim["top"].x0 + PAD, landing.y + PAD / 2)
        else:
            c.rect("met4", high - PAD / 2, mim["top"].y1 - 0.1, high + PAD / 2, stack["top"])
            dev.via(c, high, stack["top"], "met3", "met4")

    floor.route()

    # ports
    for net in COLUMN_NETS + ["VNW", "VSS", "BUS", "INT"]:
        rail = floor.rails[net]
        c.port(net, Rect("met2", rail.x - 0.07, rail.y0, rail.x + 0.07, rail.y0 + 0.6))
    for net, line in rows.items():
        c.port(net, Rect("met3", line.x0, line.y0, line.x0 + 0.6, line.y1))

    c.rect("boundary", 0, 0, right, height)
    return c


def mim_stack(kit, cap, shielded):
    """Heights above a slot's second row line: the shields, the capm, the top plate's landing, and the next select line."""
    enclosure = kit.RULES["capm.met3_enclosure"]
    stack = {}
    below = LINE / 2
    if shielded:
        stack["low"] = LINE + LINE_GAP
        below = stack["low"] + LINE / 2
    stack["bottom"] = below + PLATE_SPACE + LANDING
    top = stack["bottom"] + cap.size["length"]
    if shielded:
        stack["high"] = top + enclosure + PLATE_SPACE + PAD / 2
        stack["next"] = stack["high"] + LINE + LINE_GAP
    else:
        stack["top"] = top + MIM_SPACE + PAD / 2
        stack["next"] = stack["top"] + PAD / 2 + LINE_GAP + LINE / 2
    return stack


def dev_width(kit, device):
    return dev.mos_length(kit.RULES, device.size["l"], device.size.get("fingers", 1))


def fill_factor(canvas, topo):
    """Photodiode area over the block's boundary area."""
    box = canvas.region("boundary").bbox()
    if box.empty():
        raise DrawingError(f"{canvas.name} has no boundary to take the fill factor of")
    area = box.width() * box.height() * canvas.kit.DBU ** 2
    diodes = sum(dev.photodiode_area(d.size["side"], d.size["clip"], d.size["step"]) for d in topo.devices if d.kind == "photodiode")
    return diodes / area
