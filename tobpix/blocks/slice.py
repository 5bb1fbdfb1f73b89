"""tobpix_slice: one four-pixel cluster and its column, the block that the specification holds."""

from ..topology import Instance, Topology, mos
from . import cluster4, column

NAME = "tobpix_slice"

# Supplies, references, the bias current, the logic lines, the output and the test-access nets.
# PREB is the precharge line itself, active low, because its rising edge must be slow (20 us)
# and an inverter in the slice would make it fast (cluster review case EX-1).
PORTS = ["VDD", "VDDPIX", "VSS", "VNW", "VCOM", "VRST", "VREF", "IREF",
         "SEL1", "SEL2", "SEL3", "SEL4", "PREB", "AZ", "RST", "RSEL",
         "SHS", "SHR", "CB", "RSTF", "XFER", "OUT",
         "PD1", "PD2", "PD3", "PD4", "BUS", "INT", "COL"]

# lines between the cluster and the column that leave the slice nowhere
INNER = ["TAIL", "PBIAS", "PCAS", "NCAS"]

# The select complements for the anode clamps are made here, one inverter a pixel on the cluster's
# supply, so SELkB can never lag SELk by more than a gate delay.
INVERTER = {"n": (0.42, 0.15), "p": (0.42, 0.15)}


def topology(kit, cluster=None, dds=None):
    """The cluster and the column joined on the gain stage's bias lines, VRST, VCOM, RSEL and COL."""
    cluster = cluster or cluster4.topology()
    dds = dds or column.topology(kit)
    # every port of both blocks keeps its name in the slice; the cluster's supply is VDDPIX, the column's VDD
    pixels = {port: port for port in cluster.ports}
    readout = {port: port for port in dds.ports}
    devices = [Instance("CLUSTER", cluster, pixels), Instance("COLUMN", dds, readout)]
    for k in range(1, 5):
        devices.append(mos(f"MSEL{k}N", "nmos", f"SEL{k}B", f"SEL{k}", "VSS", "VSS", *INVERTER["n"]))
        devices.append(mos(f"MSEL{k}P", "pmos", f"SEL{k}B", f"SEL{k}", "VDDPIX", "VDDPIX", *INVERTER["p"]))
    return Topology(NAME, list(PORTS), devices)


def joined(cluster, dds):
    """Nets that the two blocks share in the slice."""
    return sorted(set(cluster.ports) & set(dds.ports))
