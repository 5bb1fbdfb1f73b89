"""tobpix_cluster4: four pixels on one bus, the cluster half of the zero-biased buffer, the reset and the follower."""

from ..primitives import devices as dev
from ..primitives.canvas import Canvas, DrawingError, Rect
from ..topology import Device, Topology, mos
from .floor import BAND_GAP, SOURCE_DROP, TRACK, Access, Floor

NAME = "tobpix_cluster4"

PORTS = ["VDDPIX", "VSS", "VNW", "VRST", "PBIAS", "PCAS", "NCAS", "TAIL",
         "SEL1", "SEL2", "SEL3", "SEL4", "PRE", "AZ", "RST", "RSEL",
         "COL", "PD1", "PD2", "PD3", "PD4", "BUS", "INT"]

# first sizing, um; the photodiode is a square with staircase corner cuts
SIZES = {
    "photodiode": {"side": 5.5, "clip": 0.8, "step": 0.1},
    "MRI": (0.42, 1.0),
    "MPRE": (0.42, 0.5),
    "MIN": (1.0, 2.0),
    "M1": (2.0, 2.0),
    "M1C": (2.0, 1.0),
    "ML": (2.0, 4.0),
    "MLC": (2.0, 2.0),
    "SAZ": (0.84, 0.3),
    "SAZD": (0.42, 0.15),
    "MRST": (0.42, 1.0),
    "MRSTD": (0.42, 0.5),
    "MP1": (4.0, 0.5, 2),
    "MRSEL": (1.0, 0.15),
    "INVN": (0.42, 0.15),
    "INVP": (0.42, 0.15),
    "CAZ": (5.6, 4.5),
    "CINT": (4.0, 4.0),
}


def topology(sizes=None):
    return _topology(sizes or SIZES)


def _topology(s):
    pd = s["photodiode"]
    devices = []

    # pixels
    for k in range(1, 5):
        devices.append(Device(f"PD{k}", "photodiode", {"anode": f"PD{k}", "cathode": "VNW"}, dict(pd)))
        devices.append(mos(f"MRI{k}", "pmos", "BUS", f"SEL{k}", f"PD{k}", "VNW", *s["MRI"]))

    # bus precharge and common-gate device
    devices.append(mos("MPRE", "pmos", "BUS", "PREB", "VNW", "VNW", *s["MPRE"]))
    devices.append(mos("MIN", "pmos", "INT", "G", "BUS", "VNW", *s["MIN"]))

    # gain-stage half: input, cascode, cascoded load
    devices.append(mos("M1", "nmos", "N1", "AZG", "TAIL", "VSS", *s["M1"]))
    devices.append(mos("M1C", "nmos", "G", "NCAS", "N1", "VSS", *s["M1C"]))
    devices.append(mos("ML", "pmos", "N2", "PBIAS", "VDDPIX", "VDDPIX", *s["ML"]))
    devices.append(mos("MLC", "pmos", "G", "PCAS", "N2", "VDDPIX", *s["MLC"]))

    # auto-zero: C_AZ from the bus to M1's gate, switch and dummy in the VNW well, where M1's gate sits
    devices.append(Device("CAZ", "mim", {"top": "AZG", "bottom": "BUS"}, {"width": s["CAZ"][0], "length": s["CAZ"][1]}))
    devices.append(mos("SAZ", "pmos", "AZG", "AZB", "G", "VNW", *s["SAZ"]))
    devices.append(mos("SAZD", "pmos", "AZG", "AZ", "AZG", "VNW", *s["SAZD"]))

    # reset to VRST with its dummy, integration capacitor
    devices.append(mos("MRST", "nmos", "INT", "RST", "VRST", "VSS", *s["MRST"]))
    devices.append(mos("MRSTD", "nmos", "INT", "RSTB", "INT", "VSS", *s["MRSTD"]))
    devices.append(Device("CINT", "mim", {"top": "INT", "bottom": "VSS"}, {"width": s["CINT"][0], "length": s["CINT"][1]}))

    # follower in its own well, row select
    devices.append(mos("MP1", "pmos", "VSS", "INT", "SF", "SF", *s["MP1"]))
    devices.append(mos("MRSEL", "pmos", "COL", "RSEL", "SF", "SF", *s["MRSEL"]))

    # complements of the logic inputs
    for signal in ("AZ", "PRE", "RST"):
        devices.append(mos(f"MI{signal}N", "nmos", f"{signal}B", signal, "VSS", "VSS", *s["INVN"]))
        devices.append(mos(f"MI{signal}P", "pmos", f"{signal}B", signal, "VDDPIX", "VDDPIX", *s["INVP"]))

    return Topology(NAME, list(PORTS), devices)


# floorplan, um
STRIP = 6.4  # width of the VNW well that holds the photodiodes
PHOTODIODE_X = 0.5
MRI_Y = 6.5  # select switch diffusion above its photodiode, within the slot
ROW_PITCH = 0.9
LEFT_NETS = ["BUS", "VNW", "INT", "G", "PREB", "AZG", "VSS"]
COLUMN_NETS = ["VDDPIX", "VRST", "PBIAS", "PCAS", "NCAS", "TAIL", "COL"]
SECOND_ROW = {0: "PRE", 1: "AZ", 2: "RST", 3: "RSEL"}
GAP_DEVICES = {0: "MPRE", 1: "MIN"}
# bands of the right-hand column, bottom up: a well with its tap, or bare substrate
GROUPS = [
    ("ntap", "VDDPIX", ["MIAZP", "MIPREP", "MIRSTP", "ML", "MLC"]),
    (None, "VSS", ["M1C", "M1", "MIAZN", "MIPREN", "MIRSTN"]),
    ("ntap", "VNW", ["SAZ", "SAZD"]),
    (None, "VSS", ["MRST", "MRSTD"]),
    ("ntap", "SF", ["MP1", "MRSEL"]),
]
MIM_SLOTS = {"CAZ": 0, "CINT": 2}


def draw(kit, topo=None):
    """Lay out the cluster from its topology; returns the canvas."""
    topo = topo or topology()
    c = Canvas(kit, topo.name)

    # the devices sit under the column rails, just right of the tracks that the strip's stubs reach
    right_x = STRIP + 0.15 + len(LEFT_NETS) * TRACK + 0.2
    floor = Floor(c)
    pd = topo.device("PD1").size

    # right-hand column of bands, bottom up; the substrate is tapped along the rail channel.
    # Wells keep half the N-well spacing from the block's edges, so clusters abut on every side.
    edge = kit.RULES["nwell.space"] / 2
    wells = []
    y = edge + 0.3
    for tap_kind, tap_net, names in GROUPS:
        start = y
        width = max(max(dev_width(kit, topo.device(n)) for n in names), 1.0)
        if tap_kind:
            y = floor.tap(tap_kind, tap_net, right_x, right_x + width, y)
        for name in names:
            y = floor.mos(topo.device(name), right_x, y + 0.165 + SOURCE_DROP)
        top = y - BAND_GAP + 0.55
        if tap_kind:
            wells.append(c.rect("nwell", right_x - 0.4, start - 0.3, right_x + width + 0.4, top + 0.1))
            y = top + 0.15
        else:
            y = top + 0.3
    height_right = max(y, wells[-1].y1 + edge)

    # slots of the photodiode strip; 10.8 um holds a photodiode, its switch, a gap device and a tap
    pitch = max(10.8, round(height_right / 4 + 0.05, 1))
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
        rows[SECOND_ROW[k]] = gate.y + ROW_PITCH

        if k in GAP_DEVICES:
            floor.mos(topo.device(GAP_DEVICES[k]), PHOTODIODE_X + 0.2, y0 + 8.3)
        floor.tap("ntap", "VNW", PHOTODIODE_X + 0.1, PHOTODIODE_X + pd["side"] - 0.1, y0 + pitch - 0.6)
    c.rect("nwell", 0, 0, STRIP, height)

    # substrate taps along the rail channel, for latch-up distance from the pixel wells
    column = dev.tap(c, "ptap", STRIP + 0.25, 0.35, STRIP + 0.66, height - 0.35)
    floor.pad("VSS", column.cx, 0.75)

    # row-line nets reach their rails by via2
    for net, y_row in rows.items():
        if not net.startswith("SEL"):
            floor.access[net].append(Access(net, 0, y_row, "met3"))

    # MiM capacitors between row-line pairs; the bottom plate keeps 1.2 um from other met3
    plates = {}
    for name, k in MIM_SLOTS.items():
        cap = topo.device(name)
        bottom_y = rows[SECOND_ROW[k]] + 0.15 + 1.2 + 0.64 + 0.05
        plates[name] = bottom_y
        floor.access[cap.nets["bottom"]].append(Access(cap.nets["bottom"], 0, bottom_y - 0.39, "met3"))
        top_y = bottom_y + cap.size["length"] + 1.65
        floor.access[cap.nets["top"]].append(Access(cap.nets["top"], 0, top_y, "met3"))

    spans = {net: (0.0, height) for net in COLUMN_NETS + ["VNW", "VSS"]}
    # nets of the right-hand column alone keep off the tracks that the photodiode strip's stubs cross
    others = sorted(n for n in floor.access if n not in LEFT_NETS + COLUMN_NETS)
    rails_end = floor.assign(LEFT_NETS + COLUMN_NETS + others, STRIP + 0.15, spans, {n: len(LEFT_NETS) for n in others})
    right = max(right_x + max(dev_width(kit, d) for d in topo.devices if d.kind in ("nmos", "pmos")) + 0.6, rails_end + 0.2,
                max(well.x1 for well in wells) + kit.RULES["nwell.space"])

    # VSS strap along the bottom edge, so that abutted clusters share their ground in metal
    floor.access["VSS"] += [Access("VSS", 0.0, 0.2), Access("VSS", right, 0.2)]

    # row lines across the block
    for net, y_row in rows.items():
        rows[net] = c.rect("met3", 0, y_row - 0.15, right, y_row + 0.15)

    for name, bottom_y in plates.items():
        cap = topo.device(name)
        low = floor.rails[cap.nets["bottom"]].x
        high = floor.rails[cap.nets["top"]].x
        # clear of the photodiodes, whose slots the plate overlaps in y
        x0 = max(min(low, high) - 0.45, PHOTODIODE_X + topo.device("PD1").size["side"] + 0.6)
        mim = dev.mim(c, x0, bottom_y, cap.size["width"], cap.size["length"])
        if max(low, high) > x0 + cap.size["width"] - 0.45:
            raise DrawingError(f"{name} does not reach the rails of {cap.nets['bottom']} and {cap.nets['top']}")
        c.rect("met3", mim["bottom"].x0, bottom_y - 0.64, mim["bottom"].x1, mim["bottom"].y0 + 0.01)
        top_y = bottom_y + cap.size["length"] + 1.65
        c.rect("met4", high - 0.25, mim["top"].y1 - 0.1, high + 0.25, top_y)
        dev.via(c, high, top_y, "met3", "met4")

    floor.route()

    # ports
    for net in COLUMN_NETS + ["VNW", "VSS", "BUS", "INT"]:
        rail = floor.rails[net]
        c.port(net, Rect("met2", rail.x - 0.07, rail.y0, rail.x + 0.07, rail.y0 + 0.6))
    for net, line in rows.items():
        c.port(net, Rect("met3", line.x0, line.y0, line.x0 + 0.6, line.y1))

    c.rect("boundary", 0, 0, right, height)
    return c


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
