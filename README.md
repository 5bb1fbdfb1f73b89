# tobpix

tobpix draws the optimal pseudo-active pixel (OPAPS) readout from one generator. Four P+/N-well
photodiodes share one zero-biased buffer that holds the bus at the N-well voltage, so the diodes
and their select switches sit at zero bias. The photocurrent integrates on a reset node and leaves
through a PMOS source follower to a column sample pair and a double-delta-sampling output stage.

Each block is described once as a kit-free topology. The schematic netlist (jinja2) and the
layout (klayout.db) are both written from it, so LVS compares two renderings of one description.
The first kit is SKY130 (sky130A). SG13G2 is planned and not started.

## Set-up

The flow needs Python 3.11 with venv, and the tools that come with the design machine: ngspice,
xschem, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. The Python packages (klayout,
gdstk, numpy, scipy, jinja2, pytest) are installed into `.venv` by `make`.

| command | does |
|---|---|
| `make` | installs the Python packages into `.venv`, builds every layout and netlist into `build/`, and netlists the xschem benches |
| `make test` | runs pytest |
| `make signoff` | runs `signoff run signoff/tobpix_sky130.toml`, then `make standin` |
| `make standin` | runs the pixel bench on the extracted cluster and the column's schematic with a stand-in photodiode (see below) |
| `make dim` | runs the dim-end bench (0, 20, 50 and 200 fA on pixel 1) on the same stand-in at every corner; outside CI (`doc/slice.rst`, Dim end) |
| `make coupling` | lists every extracted capacitance from a logic line to BUS, G, AZG and INT against its budget; outside CI (`doc/cluster.rst`, Coupling budget) |

`.ci/run` runs the three in order and prints `signoff/pending`.

## Sign-off

The project needs the command `signoff`, which is installed on the design machine. It runs the
kit's DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the specification's benches
on what `make` built, and holds each figure against the locked limits in
`signoff/tobpix_sky130.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While a
row of `signoff/pending` stands, the verdict is `SIGNOFF OPEN` at best, and no release is cut.

The kit's photodiode model carries a 600 pOhm series resistance that ngspice cannot resolve at
femtoamperes, so signoff's runs of the pixel bench stop at their first operating point, and the
rows that the bench feeds stand in `signoff/pending` with reasons that start with `tool:`.
`make standin` runs the same bench on the same netlists with the diode's series resistance set
to zero in a copy written at run time, and prints its figures beside those rows. They are our
own check and sign nothing off (`doc/readout_bench.rst`). The bench also holds the column, which
has no layout yet, so signoff judges those rows on the schematic item (`ROW/schematic`) alone.

## Blocks

| cell | contents | status |
|---|---|---|
| tobpix_cluster4 | four pixels stacked along the column with a clamp on each anode, the cluster half of the gain stage, C_AZ and the auto-zero switches that store the stage's offset on the load's gate, Min, the reset, C_INT, the follower and row select | sized with the pixel bench at every corner and over mismatch, clean in DRC, LVS and extraction |
| tobpix_cluster4_array2x2 | four clusters abutted, two along the column and two across | clean in DRC, LVS and extraction; a tiling check only, because one column line PBIAS holds one cluster's offset (review case HR-1) |
| tobpix_column | reference half and tail, the hold of the load's gate (PBIAS), bias mirrors, column source and park follower, sample pair, crowbar and the DDS stage (OTA tobpix_ota) | schematic with its own bench in signoff (`benches/column.sch`); no layout yet |
| tobpix_slice | one cluster, its column and the four inverters that make the select complements, the specification's block | topology, schematic netlist and symbol; the pixel bench runs its power-up and six frames on the extracted cluster beside the column's schematic; no layout yet |
| tobpix_pair, tobpix_mirror, tobpix_switch_row, tobpix_mim_pair | the primitives the column is built from | topologies and schematic netlists; no layout yet |

The design notes are in `doc/`: `doc/cluster.rst` for the cluster and its loop figures,
`doc/column.rst` for the column, its switch sequence, levels and bench figures,
`doc/slice.rst` for the slice, its frame sequence and readout figures,
`doc/readout_bench.rst` for the pixel bench, `doc/az_hold.rst` for the hold of the auto-zero
nodes (`python -m tobpix.checks.az_hold`), and `doc/design_review.rst` for the review of the plan
and of later changes.
