"""tobpix_ota: the DDS stage's two-stage Miller OTA with a PMOS input pair."""

from ..primitives import cells
from ..topology import Device, Topology, embed, mos

NAME = "tobpix_ota"

PORTS = ["VDD", "VSS", "PB", "INP", "INN", "OUT"]

# sizes in um; the current sources are units of the column's PMOS mirror (100 nA each at PB)
TAIL_UNITS = 2
SOURCE_UNITS = 20

SIZES = {
    "pair": (4.0, 1.0),
    "load": (2.0, 1.0),
    "M6": (5.0, 1.0, 2),
    "source_unit": (2.0, 2.0),
    "CC": (10.0, 10.0),
}


def topology(kit, sizes=None):
    s = sizes or SIZES
    devices = []

    # The pair sits in its own well on the tail node. The load's diode is on the INN side, so
    # OUT falls as INN rises.
    pair = cells.pair(kit, "pmos", *s["pair"])
    devices += embed(pair, "MI", {"DA": "N1", "GA": "INP", "DB": "NB", "GB": "INN", "S": "OT", "B": "OT"})
    load = cells.mirror(kit, "nmos", *s["load"], [1, 1])
    devices += embed(load, "ML", {"IN": "NB", "OUT1": "N1", "S": "VSS", "B": "VSS"})
    for k in range(1, TAIL_UNITS + 1):
        devices.append(mos(f"MT{k}", "pmos", "OT", "PB", "VDD", "VDD", *s["source_unit"]))

    # second stage and Miller capacitor, bottom plate on the driven side
    devices.append(mos("M6", "nmos", "OUT", "N1", "VSS", "VSS", *s["M6"]))
    for k in range(1, SOURCE_UNITS + 1):
        devices.append(mos(f"M7_{k}", "pmos", "OUT", "PB", "VDD", "VDD", *s["source_unit"]))
    devices.append(Device("CC", "mim", {"top": "N1", "bottom": "OUT"}, {"width": s["CC"][0], "length": s["CC"][1]}))

    return Topology(NAME, list(PORTS), devices)
