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
Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. The Python packages (klayout,
gdstk, numpy, scipy, jinja2, pytest) are installed into `.venv` by `make`.

| command | does |
|---|---|
| `make` | installs the Python packages into `.venv` and builds every layout and netlist into `build/` |
| `make test` | runs pytest |
| `make signoff` | runs `signoff run signoff/tobpix_sky130.toml` |

`.ci/run` runs the three in order and prints `signoff/pending`.

## Sign-off

The project needs the command `signoff`, which is installed on the design machine. It runs the
kit's DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the specification's benches
on what `make` built, and holds each figure against the locked limits in
`signoff/tobpix_sky130.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While a
row of `signoff/pending` stands, the verdict is `SIGNOFF OPEN` at best, and no release is cut.

## Blocks

| cell | contents | status |
|---|---|---|
| tobpix_cluster4 | four pixels stacked along the column, the cluster half of the gain stage, C_AZ with its switch, Min, the reset, C_INT, the follower and row select | first sizing, clean in DRC, LVS and extraction; the auto-zero hold misses 0.5 mV at 85 C |
| tobpix_cluster4_array2x2 | four clusters abutted, two along the column and two across | clean in DRC, LVS and extraction |

The design notes are in `doc/`: `doc/cluster.rst` for the cluster, `doc/az_hold.rst` for the
hold of the auto-zero node, and `doc/design_review.rst` for the review of the plan and of later
changes.
