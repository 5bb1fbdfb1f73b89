Auto-zero hold
==============

After auto-zero, the gate of M1 (net AZG) floats on C_AZ for the 1.5 ms settle and the 6.5 ms
integration. Its charge sets the offset the loop corrects, so every millivolt that AZG moves
during those 8 ms moves BUS by the same amount. We allow 0.5 mV, which is 6 fA on 100 fF over
8 ms.

The switch is a T: SAZ (pfet 0.84/0.3, AZG to AZX, gate AZB) in an N-well at VCOM, SAZG (pfet
0.84/0.3, AZX to G, gate AZB) in a VNW well, and SAZX (pfet 0.42/0.15, AZX to VCOM, gate AZD),
which holds AZX at VCOM while the switch is open. The dummy SAZD (pfet 0.42/0.4, both sides on
AZG, gate AZD) sits in the VCOM well too. While AZ is high, M1 is diode-connected through its
cascode, so G and AZG settle where the pair balances, which is VCOM plus the pair's offset. The
junctions on AZG then sit at the pair's offset plus the release kick. AZB and AZD come from two
inverters inside the cluster, so the dummy switches after AZB has begun to rise.

Testbench
---------

``benches/az_hold.spice.j2`` holds the auto-zero path of ``tobpix_cluster4``: SAZ, SAZG, SAZX,
SAZD, CAZ, M1 and the two AZ inverters, written from the cluster topology through the netlist
writer, so each transistor carries the source and drain diffusion that the generator draws.
Sources hold the other nets.

==========  ====================================
net         level
==========  ====================================
G           0.8475, 0.85 or 0.8525 V (pair offset of -2.5, 0 and +2.5 mV)
VCOM        0.85 V
BUS, VNW    1.2 V
TAIL        0.3 V
N1          0.5 V
VDDPIX      corner supply
AZ          high until 50 us, then falls in 1 us
==========  ====================================

The kick (``az_kick_mv``) is V(AZG) 100 us after release minus V(AZG) just before it. The
drift (``az_drift_mv``) is the change of V(AZG) from 100 us to 8 ms after release. The deck runs
with gmin and abstol at 1e-18 and reltol at 1e-6. A run takes 4 to 6 s on one core, and nearly
all of it is model loading. The figures below came from

.. code-block:: sh

   .venv/bin/python -m tobpix.checks.az_hold

run from the repository root with ``PDK_ROOT`` set, which runs every corner of
``signoff/tobpix_sky130.limits.toml`` at the three levels of G and judges the worst drift.

Results
-------

Kick and drift in mV, present sizes.

========  =========  =========  =========  =========  =========  =========
corner    kick at    drift at   kick at    drift at   kick at    drift at
          0.8475 V   0.8475 V   0.85 V     0.85 V     0.8525 V   0.8525 V
========  =========  =========  =========  =========  =========  =========
tt        0.505      0.007      0.512      -0.002     0.518      -0.011
ss_hot    0.749      1.300      0.712      -0.532     0.671      -2.388
ff_cold   0.280      0.000      0.288      0.000      0.295      0.000
sf_hot    0.656      1.361      0.620      -0.461     0.581      -2.308
fs_cold   0.302      0.000      0.310      0.000      0.318      0.000
========  =========  =========  =========  =========  =========  =========

The hold meets 0.5 mV at tt and at the cold corners. At ss_hot it misses by a little without
offset (the +0.71 mV kick relaxing through the switch junctions) and by two to five times with a
2.5 mV pair offset, at sf_hot only with the offset. ``tests/test_az_hold.py`` keeps ss_hot
without offset and both hot corners with a -2.5 mV offset as listed misses, and ss_hot and
sf_hot at +2.5 mV miss as well (they are printed by the command above, not kept as tests).

The cause is the junction conductance on AZG at 85 C, about 21 pS (9 pS from SAZ, 13 pS from
the dummy's two diffusions), which on the 110 fF of AZG is a time constant near 5 ms. In the
loop the bench above understates the effect: the loop holds AZG at its balance, so the junction
current flows through C_AZ and BUS ramps rather than relaxes. With the pair's real offsets at
85 C (sigma about 2.75 mV over tt_mm samples) a review found BUS ramping by up to 0.6 mV/ms,
and samples that lost the photocurrent or carried several picoamperes of dark current (review
cases RV-1, TS-2). No locked row runs mismatch at 85 C; this stays open. At 27 C the junctions
are about a hundred times weaker and the hold is met with room.
``test_drift_matches_the_junction_leak_by_hand`` holds the drift to bias (1 - exp(-t / tau))
with the conductance and capacitance that a second deck measures (``az_leak.spice.j2``).

Choices that were run
---------------------

The switch went through three drawings, each run through the same deck at G = 0.85 V.

==========================================================  ===========  ===========  ===========
switch, dummy, well                                         ss_hot       sf_hot       tt
==========================================================  ===========  ===========  ===========
0.84/0.3 single switch, 0.42/0.15 dummy, both in VNW well   -0.58, 0.51  -0.03, 0.03  -0.63, 0.003
(VCOM at VNW, first sizing)
the same in a VCOM well, 0.42/0.35 dummy, VCOM 0.85 V       -0.77, 0.57  -0.55, 0.41  -0.51, 0.002
T-switch, 0.42/0.75 dummy                                   -0.21, 0.15  -0.19, 0.14  -0.05, 0.000
T-switch, 0.42/0.4 dummy (present)                          0.71, -0.53  0.62, -0.46  0.51, -0.002
==========================================================  ===========  ===========  ===========

Each cell gives kick and drift in mV. The 0.42/0.75 dummy holds best in this deck, but on the
extracted cluster it left the loop's balance too close to VNW at the hot corners, where the
photocurrent was then lost; the dummy length is set by the loop bench, not by this one
(``doc/cluster.rst``). A well tied to G and an nfet switch were run in the first drawing and
dropped (review cases AZ-1, AZ-5).

Junction areas
--------------

The schematic netlist writes the drawn source and drain diffusion of every transistor
(``ad``, ``as``, ``pd``, ``ps``). Without them the kit's BSIM4 model falls back to a fixed
saturation current of 1e-14 A per junction, whatever the temperature, and leakage figures come
out far too low at 85 C (review case AZ-5). Run that way (``--no-diffusion``), the first
drawing's pfet drift was about 0.1 mV at every corner. Leakage figures must therefore come from
decks with the drawn junctions or from the extracted netlist.

The ``.lib`` sections of the kit carry nominal passives, so the high and low R and C of ss_hot
and ff_cold in the limits file are not applied here.
