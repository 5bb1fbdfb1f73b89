from tobpix import bench
from tobpix.blocks import column


def test_dut_follows_column_ports(column_bench):
    line = next(line for line in column_bench.splitlines() if line.startswith("Xdut "))
    nets = ["0" if port == "VSS" else port for port in column.PORTS]
    assert line.split() == ["Xdut", *nets, column.NAME]


def test_control_block_sets_the_floor(column_bench):
    bench.floor_options(column_bench, "column.sch")
    assert column_bench.index(".endc") > column_bench.index(".control")
