"""tobpix_column: the reference half and tail of the gain stage, the bias mirrors, the column source, the sample pair and the DDS stage."""

from ..primitives import cells
from ..topology import Device, Instance, Topology, embed, mos
from . import cluster4, ota

NAME = "tobpix_column"

PORTS = ["VDD", "VSS", "VCOM", "VRST", "VREF", "IREF", "TAIL", "PBIAS", "PCAS", "NCAS",
         "RSEL", "SHS", "SHR", "CB", "RSTF", "XFER", "COL", "OUT"]

# Sizes in um; mirror units carry 100 nA each from IREF = 100 nA. The PMOS unit is the OTA's
# source unit, because the OTA's current sources hang on the same PB diode.
SIZES = {
    "nmos_unit": (2.0, 4.0),
    "cascode_unit": (2.0, 4.0),
    # the reference half of the gain stage, each device the size of its twin in the cluster
    "reference_units": 4,
    "M2": cluster4.SIZES["M1"],
    "M2C": cluster4.SIZES["M1C"],
    "ML2": cluster4.SIZES["ML"],
    "MLC2": cluster4.SIZES["MLC"],
    "cascode_diode": (0.42, 16.0),
    "hold_unit": (15.0, 16.0),
    "hold_units": 4,
    "park": (4.0, 0.5, 2),
    "park_switch": (1.0, 0.15),
    "switch": (0.42, 0.15),
    "sample_switch": (0.42, 0.5),
    "capacitor_unit": (4.0, 4.0),
    "sample_units": 11,
    "inverter": (0.42, 0.15),
}

# units of each mirror output: NMOS from IREF, PMOS from the PB diode
NMOS_RATIOS = {"IREF": 1, "TAIL": 4, "PB2": 1, "PCAS": 1, "PB": 2}
PMOS_RATIOS = {"PB": 2, "COL": 5}

# logic inputs and the complements made here
COMPLEMENTS = {"RSEL": "RSELB", "SHS": "SHSB", "SHR": "SHRB", "CB": "CBB", "XFER": "XFERB"}


def topology(kit, sizes=None):
    s = sizes or SIZES
    devices = []

    def place(cell, prefix, **connections):
        devices.extend(embed(cell, prefix, connections))

    # bias mirrors from IREF
    nets = list(NMOS_RATIOS)
    nmos_mirror = cells.mirror(kit, "nmos", *s["nmos_unit"], [NMOS_RATIOS[n] for n in nets])
    place(nmos_mirror, "MN", IN=nets[0], S="VSS", B="VSS",
          **{f"OUT{i}": net for i, net in enumerate(nets[1:], 1)})
    nets = list(PMOS_RATIOS)
    pmos_mirror = cells.mirror(kit, "pmos", *ota.SIZES["source_unit"], [PMOS_RATIOS[n] for n in nets])
    place(pmos_mirror, "MP", IN=nets[0], S="VDD", B="VDD",
          **{f"OUT{i}": net for i, net in enumerate(nets[1:], 1)})

    # cascode gate biases: NCAS one long diode above TAIL, PCAS one long diode below VDD
    cascode = cells.mirror(kit, "pmos", *s["cascode_unit"], [1, 1])
    place(cascode, "MC", IN="PB2", OUT1="NCAS", S="VDD", B="VDD")
    devices.append(mos("MNCD", "nmos", "NCAS", "NCAS", "TAIL", "VSS", *s["cascode_diode"]))
    devices.append(mos("MPCD", "pmos", "PCAS", "PCAS", "VDD", "VDD", *s["cascode_diode"]))

    # Reference half of the gain stage, four times the cluster's half, so that TAIL hardly moves
    # with M1's gate and M1 works nearly as a common-source stage. Its diode load PBD stands at the
    # level that the cluster's load gate takes.
    for k in range(1, s["reference_units"] + 1):
        devices.append(mos(f"M2_{k}", "nmos", "N1R", "VCOM", "TAIL", "VSS", *s["M2"]))
        devices.append(mos(f"M2C_{k}", "nmos", "PBD", "NCAS", "N1R", "VSS", *s["M2C"]))
        devices.append(mos(f"MLC2_{k}", "pmos", "PBD", "PCAS", "N2R", "VDD", *s["MLC2"]))
        devices.append(mos(f"ML2_{k}", "pmos", "N2R", "PBD", "VDD", "VDD", *s["ML2"]))

    # PBIAS holds the gate of the selected cluster's load, sampled while AZ is asserted. Its
    # capacitor returns to PBD, which follows VDD, so PBIAS starts near its level at power-up and
    # the stored current rejects the supply.
    width, length = s["hold_unit"]
    for k in range(1, s["hold_units"] + 1):
        devices.append(Device(f"CPB{k}", "mim", {"top": "PBIAS", "bottom": "PBD"}, {"width": width, "length": length}))

    # Park follower: holds COL near a dark pixel's level while no row is selected, so the
    # column source stays out of triode and COL off the rail.
    devices.append(mos("MPK", "pmos", "VSS", "VRST", "SFK", "SFK", *s["park"]))
    devices.append(mos("MPKS", "pmos", "COL", "RSELB", "SFK", "COL", *s["park_switch"]))

    # Sample switches and crowbar. They are held off only by VDD - V(TS), so they are long: at
    # 0.15 um one leaked 9 pA at 85 C with TS 0.18 V below VDD.
    w, l = s["sample_switch"]
    place(cells.switch_row(kit, "p", 1, w, l), "SS", A1="TS", B1="COL", G="SHSB", BP="VDD")
    place(cells.switch_row(kit, "p", 1, w, l), "SR", A1="TR", B1="COL", G="SHRB", BP="VDD")
    place(cells.switch_row(kit, "p", 1, w, l), "SC", A1="TS", B1="TR", G="CBB", BP="VDD")

    # C_S from TS to X, C_R from TR to VREF, C_F from X to F; bottom plates on the quiet side
    units = s["sample_units"]
    pair = cells.mim_pair(kit, *s["capacitor_unit"], units=(units, units))
    place(pair, "CP", TA="TS", BA="X", TB="TR", BB="VREF", F="VSS")
    width, length = s["capacitor_unit"]
    devices.append(Device("CF", "mim", {"top": "X", "bottom": "F"}, {"width": width, "length": length}))

    # DDS reset, and C_F's far plate on VREF or OUT
    w, l = s["switch"]
    place(cells.switch_row(kit, "n", 1, w, l), "SF", A1="X", B1="OUT", G="RSTF", BN="VSS")
    place(cells.switch_row(kit, "cmos", 1, w, l), "SX", A1="F", B1="OUT", G="XFER", GB="XFERB", BN="VSS", BP="VDD")
    place(cells.switch_row(kit, "n", 1, w, l), "SV", A1="F", B1="VREF", G="XFERB", BN="VSS")

    # DDS amplifier
    devices.append(Instance("OTA", ota.topology(kit), {"VDD": "VDD", "VSS": "VSS", "PB": "PB", "INP": "VREF",
                                                       "INN": "X", "OUT": "OUT"}))

    # complements of the logic inputs
    for signal, complement in COMPLEMENTS.items():
        devices.append(mos(f"MV{signal}N", "nmos", complement, signal, "VSS", "VSS", *s["inverter"]))
        devices.append(mos(f"MV{signal}P", "pmos", complement, signal, "VDD", "VDD", *s["inverter"]))

    return Topology(NAME, list(PORTS), devices)


def primitives(kit, sizes=None):
    """Each primitive at one of the sizes that the column uses, under its own cell name."""
    s = sizes or SIZES
    width, length = s["capacitor_unit"]
    return [
        cells.pair(kit, "pmos", *ota.SIZES["pair"]),
        cells.mirror(kit, "nmos", *s["nmos_unit"], list(NMOS_RATIOS.values())),
        cells.switch_row(kit, "cmos", 1, *s["switch"]),
        cells.mim_pair(kit, width, length, units=(s["sample_units"], s["sample_units"])),
    ]
