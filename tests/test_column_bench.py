from tobpix import bench
from tobpix.blocks import column, ota


def test_dut_follows_column_ports(column_bench):
    line = next(line for line in column_bench.splitlines() if line.startswith("Xdut "))
    nets = ["0" if port == "VSS" else port for port in column.PORTS]
    assert line.split() == ["Xdut", *nets, column.NAME]


def test_control_block_sets_the_floor(column_bench):
    bench.floor_options(column_bench, "column.sch")
    assert column_bench.index(".endc") > column_bench.index(".control")


def device(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"X{name} "))
    return {key: value for key, value in (word.split("=", 1) for word in line.split() if "=" in word)}


def test_loads_around_the_lone_ota_follow_the_column(column_bench):
    width, length = column.SIZES["capacitor_unit"]
    for name in ("CSS", "CST", "CRT", "CFS", "CFT"):
        sizes = device(column_bench, name)
        assert (float(sizes["W"]), float(sizes["L"])) == (width, length)
    for name in ("CSS", "CST", "CRT"):
        assert int(device(column_bench, name)["m"]) == column.SIZES["sample_units"]
    for name in ("SFS", "SVS", "SXNS", "SXPS", "SFT", "SVT", "SXNT", "SXPT"):
        sizes = device(column_bench, name)
        assert (float(sizes["W"]), float(sizes["L"])) == column.SIZES["switch"]
    sizes = device(column_bench, "SCT")
    assert (float(sizes["W"]), float(sizes["L"])) == column.SIZES["sample_switch"]
    for name in ("MPB1", "MPB2"):
        sizes = device(column_bench, name)
        assert (float(sizes["W"]), float(sizes["L"])) == ota.SIZES["source_unit"]
