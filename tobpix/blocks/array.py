"""tobpix_cluster4_array2x2: four clusters abutted, two along the column and two across, to prove the tiling."""

import klayout.db as db

from ..primitives.canvas import Rect
from . import cluster4

NAME = "tobpix_cluster4_array2x2"
ROWS, COLUMNS = 2, 2

# nets shared along a column, along a row of clusters, and owned by one cluster
COLUMN_NETS = ["VDDPIX", "VNW", "VCOM", "VRST", "PBIAS", "PCAS", "NCAS", "TAIL", "COL"]
ROW_NETS = ["SEL1", "SEL2", "SEL3", "SEL4", "SEL1B", "SEL2B", "SEL3B", "SEL4B", "PREB", "AZ", "RST", "RSEL"]
OWN_NETS = ["PD1", "PD2", "PD3", "PD4", "BUS", "INT"]


def net_of(port, row, column):
    """The array net that a cluster port joins. Every VSS taps one substrate, so VSS stays one net."""
    if port == "VSS":
        return "VSS"
    if port in COLUMN_NETS:
        return f"{port}_C{column}"
    if port in ROW_NETS:
        return f"{port}_R{row}"
    return f"{port}_R{row}C{column}"


def ports():
    names = ["VSS"]
    names += [f"{net}_C{column}" for column in range(COLUMNS) for net in COLUMN_NETS]
    names += [f"{net}_R{row}" for row in range(ROWS) for net in ROW_NETS]
    names += [f"{net}_R{row}C{column}" for row in range(ROWS) for column in range(COLUMNS) for net in OWN_NETS]
    return names


def netlist(cluster_ports=None):
    cluster_ports = cluster_ports or cluster4.PORTS
    lines = [f"* {NAME}: schematic netlist written by tobpix.blocks.array, clusters of tobpix_cluster4",
             f".subckt {NAME} {' '.join(ports())}"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            nets = " ".join(net_of(port, row, column) for port in cluster_ports)
            lines.append(f"XR{row}C{column} {nets} tobpix_cluster4")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def labelled_here(port, row, column):
    """Each array port is labelled once: a column line on its bottom cluster, a row line on its
    left cluster, VSS on the first cluster, and a cluster's own ports on that cluster."""
    if port == "VSS":
        return row == 0 and column == 0
    if port in COLUMN_NETS:
        return row == 0
    if port in ROW_NETS:
        return column == 0
    return True


def draw(cluster):
    """Place the drawn cluster ROWS by COLUMNS at its boundary pitch and label the array's ports."""
    top = cluster.layout.create_cell(NAME)
    box = cluster.region("boundary").bbox()
    dbu = cluster.kit.DBU
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.insert(db.CellInstArray(cluster.cell.cell_index(), db.Trans(db.Point(column * box.width(), row * box.height()))))
            dx, dy = column * box.width() * dbu, row * box.height() * dbu
            for port, rect in cluster.ports.items():
                if labelled_here(port, row, column):
                    shifted = Rect(rect.layer, rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)
                    cluster.label(top, net_of(port, row, column), shifted)
    top.shapes(cluster.index("boundary")).insert(db.Box(0, 0, COLUMNS * box.width(), ROWS * box.height()))
    return top
