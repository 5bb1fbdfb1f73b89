import gdstk

from tobpix.blocks import array, cluster4


def test_array_net_of_each_port():
    assert array.net_of("VSS", 1, 1) == "VSS"
    assert array.net_of("VDDPIX", 0, 1) == array.net_of("VDDPIX", 1, 1) == "VDDPIX_C1"
    assert array.net_of("SEL2", 1, 0) == array.net_of("SEL2", 1, 1) == "SEL2_R1"
    assert array.net_of("BUS", 1, 0) == "BUS_R1C0"
    assert array.net_of("BUS", 0, 1) == "BUS_R0C1"


def test_every_cluster_port_has_a_home():
    assert sorted(array.COLUMN_NETS + array.ROW_NETS + array.OWN_NETS + ["VSS"]) == sorted(cluster4.PORTS)


def test_array_netlist_joins_the_clusters(built):
    text = (built / "netlist" / f"{array.NAME}.spice").read_text().splitlines()
    assert text[1].split()[2:] == array.ports()
    instances = [line.split() for line in text if line.startswith("XR")]
    assert len(instances) == array.ROWS * array.COLUMNS
    for words in instances:
        assert words[-1] == "tobpix_cluster4"
        assert len(words) == 2 + len(cluster4.PORTS)
    # the two clusters of a column share their column lines, the two of a row their row lines
    by_name = {words[0]: dict(zip(cluster4.PORTS, words[1:-1])) for words in instances}
    assert by_name["XR0C1"]["TAIL"] == by_name["XR1C1"]["TAIL"] != by_name["XR0C0"]["TAIL"]
    assert by_name["XR1C0"]["RST"] == by_name["XR1C1"]["RST"] != by_name["XR0C0"]["RST"]


def test_array_places_clusters_at_their_boundary(built):
    library = gdstk.read_gds(str(built / "gds" / f"{array.NAME}.gds"))
    (top,) = library.top_level()
    (cluster,) = [cell for cell in library.cells if cell.name == cluster4.NAME]
    (boundary,) = cluster.get_polygons(layer=235, datatype=4)
    (x0, y0), (x1, y1) = boundary.bounding_box()
    origins = sorted((round(r.origin[0], 6), round(r.origin[1], 6)) for r in top.references)
    assert origins == sorted((round(c * (x1 - x0), 6), round(r * (y1 - y0), 6)) for r in range(2) for c in range(2))
    labels = sorted(label.text for label in top.labels if label.texttype == 5)
    assert labels == sorted(array.ports())


def test_cluster_gds_holds_the_cluster_alone(built):
    library = gdstk.read_gds(str(built / "gds" / f"{cluster4.NAME}.gds"))
    assert [cell.name for cell in library.cells] == [cluster4.NAME]
