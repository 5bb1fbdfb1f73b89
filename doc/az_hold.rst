Auto-zero hold
==============

After auto-zero, the gate of M1 (net AZG) floats on C_AZ for the 1.5 ms settle and the 6.5 ms
integration. Its charge sets the offset the loop corrects, so every millivolt that AZG moves
during those 8 ms moves BUS by the same amount. We allow 0.5 mV, which is 3 fA on 50 fF over
8 ms.

The switch S_AZ (SAZ, pfet 0.84/0.3, gate AZB) and its dummy (SAZD, pfet 0.42/0.15, both sides
on AZG, gate AZ) sit in an N-well at VNW. While AZ is high, M1 is diode-connected through its
cascode, so G and AZG settle where the pair balances, which is VCOM plus the pair's offset. With
VCOM equal to VNW, the junctions on AZG then sit at the pair's offset plus the release kick. The
complement AZB comes from the inverter MIAZN/MIAZP inside the cluster, so the switch opens when
AZ crosses the inverter threshold, before the dummy turns on.

Testbench
---------

``benches/az_hold.spice.j2`` holds the auto-zero path of ``tobpix_cluster4``: SAZ, SAZD, CAZ,
M1 and the AZ inverter, written from the cluster topology through the netlist writer, so each
transistor carries the source and drain diffusion that the generator draws. Sources hold the
other nets.

========  ====================================
net       level
========  ====================================
G         1.1975, 1.2 or 1.2025 V (pair offset of -2.5, 0 and +2.5 mV)
BUS, VNW  1.2 V
TAIL      0.3 V
N1        0.6 V
VDDPIX    corner supply
AZ        high until 50 us, then falls in 1 us
========  ====================================

The kick (``az_kick_mv``) is V(AZG) 100 us after release minus V(AZG) just before it. The
drift (``az_drift_mv``) is the change of V(AZG) from 100 us to 8 ms after release. The deck runs
with gmin and abstol at 1e-18 and reltol at 1e-6. Tightening reltol from 1e-5 to 1e-6 moved the
drift by under 1 %, and a 0.2 us step did not move it further. A run takes 4 to 6 s on one core,
and nearly all of it is model loading.

The figures of the chosen design came from

.. code-block:: sh

   .venv/bin/python -m tobpix.checks.az_hold

run from the repository root with ``PDK_ROOT`` set, which runs every corner of
``signoff/tobpix_sky130.limits.toml`` at the three levels of G and judges the worst drift.

Results
-------

Kick and drift in mV, chosen design.

========  ================  ================  ================
corner    G = 1.1975 V      G = 1.2 V         G = 1.2025 V
--------  ----------------  ----------------  ----------------
\         kick     drift    kick     drift    kick     drift
========  =======  =======  =======  =======  =======  =======
tt        -0.62    0.016    -0.63    0.003    -0.64    -0.010
ss_hot    -0.50    2.64     -0.58    0.509    -0.65    -1.64
ff_cold   -0.64    0.000    -0.65    0.000    -0.66    0.000
sf_hot    0.04     2.16     -0.03    0.029    -0.11    -2.11
fs_cold   -1.00    0.000    -1.01    0.000    -1.02    0.000
========  =======  =======  =======  =======  =======  =======

The hold meets 0.5 mV at tt and at the cold corners. At the hot corners it misses by a hair
without offset (0.509 mV at ss_hot) and by a factor of five with a 2.5 mV pair offset.
``tests/test_az_hold.py`` keeps ss_hot and sf_hot, with and without offset, as listed misses.

The reason is the junction conductance on AZG at 85 C. At ss_hot a second simulation with AZG
held off its well gives 18.8 pS on 73 fF (C_AZ and the gate of M1), a time constant of 3.9 ms,
so AZG relaxes most of the way to VNW within the hold. The hand figure,
bias (1 - exp(-7.9 ms / 3.9 ms)), agrees with the transient within 10 %, and
``tests/test_az_hold.py`` keeps that comparison. At 85 C the 3 fA budget is therefore worth only
about 0.16 mV between AZG and its well, against a pair offset of a few millivolts. At 27 C the
junctions are about a hundred times weaker and the hold is met with room.

Choices that were run
---------------------

The runs below came from scratch copies of the topology with the body net or the sizes of SAZ
and SAZD changed, through the same deck, at G = 1.2 V unless noted. They were run once and are
not kept as tests.

=======================================  ===========  ===========  ===========
switch, dummy, well                      ss_hot       sf_hot       tt
=======================================  ===========  ===========  ===========
0.42/0.5, 0.42/0.25, VNW                 -2.66, 2.24  -1.94, 1.64  -2.47, 0.011
0.42/0.5, 0.42/0.15, VNW                 -0.81, 0.69  -0.38, 0.32  -1.10, 0.005
0.84/0.5, 0.42/0.15, VNW                 1.47, -1.30  1.81, -1.60  1.11, -0.006
0.84/0.3, 0.42/0.15, VNW (chosen)        -0.58, 0.51  -0.03, 0.03  -0.63, 0.003
1.26/0.3, 0.42/0.15, VNW                 0.56, -0.51  1.10, -1.00  0.62, -0.003
0.42/0.5, 0.42/0.25, well tied to G      -2.66, 2.24  -1.94, 1.64  -2.47, 0.011
the same, VNW well, G = 1.15 V           -1.70, 38.6  -1.04, 38.0  -2.12, 0.13
=======================================  ===========  ===========  ===========

Each cell gives kick and drift in mV. No sizing cancels the kick at every corner, because the
share of channel charge that reaches AZG changes with the corner.

A well tied to G was drawn first. It gives the same figures as the VNW well while G stays at its
auto-zero level, but in the loop G does not stay there. After release G moves to wherever Min
carries the photocurrent, tens of millivolts and more from its auto-zero level, and that whole
move then lies across the junctions on AZG. Reverse biased they saturate near 0.6 pA at ss_hot,
which moves AZG by about 60 mV in 8 ms, and forward biased they discharge it faster still. The
VNW well ties the junction bias to the pair's offset instead, which does not depend on the light,
so the cluster now uses it and saves a well.

An nfet S_AZ in the substrate was run once at G = 0.85 V. Its junction on AZG is reverse biased
by the full 0.85 V and it drifts -93 mV at ss_hot and -92 mV at sf_hot.

Junction areas
--------------

The schematic netlist writes the drawn source and drain diffusion of every transistor
(``ad``, ``as``, ``pd``, ``ps``). Without them the kit's BSIM4 model falls back to a fixed
saturation current of 1e-14 A per junction, whatever the temperature. Run that way
(``--no-diffusion``), the pfet drift was about 0.1 mV at every corner, and the nfet switch
drifted -3.3 mV at ss_hot instead of -93 mV. Leakage figures must therefore come from decks
with the drawn junctions or from the extracted netlist.

The ``.lib`` sections of the kit carry nominal passives, so the high and low R and C of ss_hot
and ff_cold in the limits file are not applied here. A high C_AZ at ss_hot would lower the kick
and lengthen the time constant, both in the direction of less drift.

What is open
------------

The 0.5 mV hold is not met at 85 C with a pair offset. Twice the C_AZ halves the kick and
doubles the time constant, and a smaller pair offset lowers the bias the junctions see. Both are sizing choices for the loop bench, which
also shows where G and AZG really sit after release.
