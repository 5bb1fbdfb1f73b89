import pytest

from tobpix.checks import coupling

HEADER = ("* tobpix_cluster4, extracted by Magic\n"
          ".subckt tobpix_cluster4 VDDPIX VSS VNW RST AZ PREB SEL1 SEL1B RSEL BUS INT\n"
          "X10 INT g BUS VNW sky130_fd_pr__pfet_01v8 w=0.42 l=1\n"
          "X13 n1 azg TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2\n")
FOOTER = ".ends tobpix_cluster4\n"

WINDOW = coupling.WINDOW_BUDGET / coupling.SWING
INT = coupling.INT_BUDGET / coupling.SWING
SETTLE = coupling.SETTLE_BUDGET / coupling.SWING


def deck(*wires, header=HEADER):
    return header + "".join(f"Cw{k} {line}\n" for k, line in enumerate(wires)) + FOOTER


def rows(*wires):
    return {(row.line, row.node): row for row in coupling.couplings(deck(*wires))}


# budgets

def test_budgets_in_attocoulombs():
    assert coupling.WINDOW_BUDGET * 1e18 == pytest.approx(13)
    assert coupling.INT_BUDGET * 1e18 == pytest.approx(130)
    assert coupling.SETTLE_BUDGET * 1e18 == pytest.approx(30)


@pytest.mark.parametrize("node, limit", [("BUS", WINDOW), ("azg", WINDOW), ("g", WINDOW), ("INT", INT)])
@pytest.mark.parametrize("scale, verdict", [(0.99, "within"), (1.01, "over")])
def test_reset_edge_against_the_window_budget(node, limit, scale, verdict):
    (row,) = rows(f"RST {node} {limit * scale:.6e}").values()
    assert row.phase == "window"
    assert row.verdict == verdict


@pytest.mark.parametrize("scale, verdict", [(0.99, "within"), (1.01, "over")])
def test_falling_az_against_the_settle_budget(scale, verdict):
    (row,) = rows(f"AZ BUS {SETTLE * scale:.6e}").values()
    assert row.phase == "settle"
    assert row.budget == coupling.SETTLE_BUDGET
    assert row.verdict == verdict


@pytest.mark.parametrize("line", ["azb", "PREB"])
def test_rising_settle_edges_have_no_limit(line):
    (row,) = rows(f"{line} BUS {SETTLE * 100:.6e}").values()
    assert row.phase == "settle"
    assert row.budget is None
    assert row.verdict == "within"


@pytest.mark.parametrize("line", ["SEL1", "SEL4B", "RSEL"])
def test_frame_start_edges_are_re_zeroed(line):
    (row,) = rows(f"{line} g 1e-15").values()
    assert row.phase == "frame start"
    assert row.budget is None
    assert row.verdict == "re-zeroed"


def test_charge_is_the_capacitance_times_the_logic_swing():
    (row,) = rows("RST INT 5e-17").values()
    assert row.charge == pytest.approx(90e-18)


# reading

def test_parallel_capacitors_are_summed_in_either_order():
    found = rows("RST g 4e-18", "g RST 5e-18", "RST g 5e-18")
    assert found[("RST", "G")].farads == pytest.approx(14e-18)
    assert found[("RST", "G")].verdict == "over"


def test_names_match_in_any_case_and_print_as_the_project_writes_them():
    found = rows("rst bus 1e-18", "Azb AZG 2e-18", "INT sel1b 3e-18", "G Rsel 4e-18")
    assert set(found) == {("RST", "BUS"), ("AZB", "AZG"), ("SEL1B", "INT"), ("RSEL", "G")}


def test_couplings_to_other_nets_are_left_out():
    found = rows("RST VSS 1e-15", "AZ azb 1e-15", "BUS g 1e-15", "SEL1 COL 1e-15", "VNW BUS 1e-15", "PREB PBIAS 1e-15")
    assert found == {}


def test_continuation_lines_are_joined():
    found = coupling.couplings(HEADER + "Cw0 RST\n+ BUS 1e-18\n" + FOOTER)
    assert [(row.line, row.node, row.farads) for row in found] == [("RST", "BUS", 1e-18)]


# the table

def test_table_is_a_simple_table_with_the_count_over_budget():
    text = coupling.table(coupling.couplings(deck("SEL1 BUS 1e-16", "RST G 1e-16", "AZ BUS 1e-18", "azb G 1e-15")))
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[7]
    assert lines[1].split("  ")[0] == "line"
    # window first, then settle, then frame start
    assert [line.split()[0] for line in lines[3:7]] == ["RST", "AZ", "AZB", "SEL1"]
    assert lines[3].split() == ["RST", "G", "100.0", "180.0", "window", "13", "over"]
    assert lines[5].split()[-3:] == ["no", "limit", "within"]
    assert lines[6].split()[-2:] == ["none", "re-zeroed"]
    assert lines[-1] == "1 of 4 couplings over budget"


def test_over_budget_rows_leave_the_exit_status_at_zero(tmp_path, capsys):
    path = tmp_path / "cluster.spice"
    path.write_text(deck("RST BUS 1e-15"))
    assert coupling.main([str(path)]) == 0
    assert "1 of 1 couplings over budget" in capsys.readouterr().out


# input it cannot use

def test_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice is missing; run 'signoff extract" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "the netlist is empty"),
    ("* tobpix_cluster4, extracted by Magic\n\n", "the netlist is empty"),
    (HEADER + FOOTER, "no wiring capacitance"),
], ids=["empty", "comment only", "no wires"])
def test_netlist_without_wiring_capacitance_fails(tmp_path, capsys, text, message):
    path = tmp_path / "cluster.spice"
    path.write_text(text)
    assert coupling.main([str(path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("value", ["1.2O3e-17", "nan", "-1e-17", "1e-17f"])
def test_garbled_value_fails(tmp_path, capsys, value):
    path = tmp_path / "cluster.spice"
    path.write_text(deck("RST BUS 1e-18", f"AZ g {value}"))
    assert coupling.main([str(path)]) == 1
    assert f"'{value}' is not a capacitance in farads: Cw1 AZ g {value}" in capsys.readouterr().err


def test_wire_with_a_field_missing_fails():
    with pytest.raises(coupling.CouplingError, match="3 fields where 4"):
        coupling.couplings(deck("RST 1e-18"))


@pytest.mark.parametrize("net", ["BUS", "g", "azg", "INT"])
def test_missing_quiet_node_fails(tmp_path, capsys, net):
    header = HEADER.replace(f" {net} ", f" {net}X ").replace(f" {net}\n", f" {net}X\n")
    path = tmp_path / "cluster.spice"
    path.write_text(deck("RST VSS 1e-18", header=header))
    assert coupling.main([str(path)]) == 1
    assert f"has no net {coupling.QUIET[net.lower()]}" in capsys.readouterr().err
