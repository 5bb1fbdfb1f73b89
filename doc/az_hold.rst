Auto-zero hold
==============

While AZ is asserted, SAZ (pfet 0.42/0.15 in an N-well at VCOM) holds M1's gate AZG at VCOM, and
the pair SAZG (pfet 0.42/0.5 in the VNW well) and SAZN (nfet 0.42/0.15) joins G to PBIAS, the gate
of the cluster's load ML. The load
is then diode-connected and carries exactly M1's current. The column holds ML's gate voltage on
CPB1 to CPB4, four 15 x 16 um MiM units returned to PBD, the diode node of the column's reference
half. C_AZ (CAZ1 and CAZ2, about 200 fF) stores VNW - VCOM with BUS precharged. The pair's offset
is therefore held on PBIAS, and AZG starts the frame at VCOM.

Two things move the loop's balance after release. The charge that SAZ leaves on AZG sets where BUS
balances, which is a fixed shift for the frame. The drift of PBIAS over the 1.5 ms settle and the
6.5 ms integration moves the balance by that drift times gm(ML)/gm(M1), and this is what the check
judges, against 0.5 mV at M1's gate. At 85 C two junctions leak into PBIAS. SAZG's p+ diffusion in
the VNW well supplies current, and SAZN's n+ diffusion of the same size draws about as much back
out.

Figures
-------

============  ==========  ================================================================
figure        deck        meaning
============  ==========  ================================================================
az_kick_mv    az_hold     V(AZG) 100 us after release less V(AZG) just before it
pb_kick_mv    az_hold     the same for PBIAS
az_drift_mv   az_hold     change of V(AZG) from 100 us to 8 ms after release
pb_drift_mv   az_hold     change of V(PBIAS) over the same window
pb_leak_fa    az_leak     net current into PBIAS after release, with sazg_leak_fa and
                          sazn_leak_fa for the two drains on their own
pb_cap_ff     az_leak     capacitance of PBIAS, from the current at 1 kHz
pbias_v       az_bias     level of PBIAS and G during auto-zero
balance_fa    az_bias     current into G at that level, near zero at the pair's balance
load_ns       az_bias     current into G per volt on PBIAS, PBIAS riding on PBD
input_ns      az_bias     current into G per volt on AZG
============  ==========  ================================================================

The ratio load_ns / input_ns is gm(ML)/gm(M1) as the balance sees it. It takes in the movement
of TAIL and the response of the column's reference half, since PBIAS follows PBD on the hold
capacitor. The verdict is the worst of |pb_drift_mv| times that ratio over every case, against
0.5 mV.

Benches
-------

The three decks in ``benches/`` are rendered from the topologies of ``tobpix_cluster4`` and
``tobpix_column`` through ``tobpix.netlist.device_line``, so each transistor carries the source and
drain diffusion that the generator draws. Each runs with gmin and abstol at 1e-18 and reltol at
1e-6, on one ngspice thread, in a run folder of its own.

``az_hold.spice.j2`` holds SAZ, SAZG, SAZN, CAZ1, CAZ2, M1, MIAZN and MIAZP of the cluster and
CPB1 to CPB4 of the column. Sources hold the other nets. PBIAS takes its starting level from G
through SAZG, which is closed until release.

==========  ====================================================================
net         level
==========  ====================================================================
G           0.70, 0.85, 1.00 or 1.15 V, through the whole run
PBD         the level of G, or 5 mV above or below it for the load mismatch
VCOM        0.85 V
BUS, VNW    1.2 V
TAIL        0.3 V
N1          0.5 V
VDDPIX      corner supply
AZ          corner supply until 50 us, then falls in 1 us (100 ns and 2 us also run)
==========  ====================================================================

``az_leak.spice.j2`` holds the same devices after release, with PBIAS on a source where the hold
deck's release left it and the drains of SAZG and SAZN joined to PBIAS through ammeters. An
operating point gives the currents, and an AC point at 1 kHz the capacitance. AZG is held at VCOM
in this deck, because left floating it stalls the operating point at the cold corners.

``az_bias.spice.j2`` holds the column's bias mirrors and its reference half (four units each of M2,
M2C, ML2 and MLC2) with M1, M1C, ML and MLC of the cluster, IREF at 100 nA and both supplies at the
corner supply. M1's gate sits at VCOM, PBIAS follows PBD through a unity-gain source, and G is held
at PBD's level, found by a first operating point. Two AC points at 1 Hz then give load_ns and
input_ns.

The check runs the bias deck at every corner of ``signoff/tobpix_sky130.limits.toml``, and the hold
deck followed by the leak deck at every corner, level of G and offset of PBD:

.. code-block:: sh

   make
   PDK_ROOT=/opt/pdk .venv/bin/python -m tobpix.checks.az_hold

That is 125 ngspice runs, four at a time. On a loaded machine they took 5.6 minutes.

Results
-------

The tables below come from commit 2ce8906 (SAZN in the cluster, SAZG 0.5 um long), by the command
above and by one more run of it with ``--edge 1e-7 --edge 2e-6 --pbd 0`` for the release edges.

The bias deck gives these levels and slopes during auto-zero.

========  =========  ===========  ===========  ===============
corner    PBIAS (V)  load (nS)    input (nS)   gm(ML)/gm(M1)
========  =========  ===========  ===========  ===============
tt        0.799      939          1374         0.684
ss_hot    0.708      831          1195         0.695
ff_cold   0.875      1143         1626         0.703
sf_hot    0.678      840          1212         0.693
fs_cold   0.905      1123         1596         0.704
========  =========  ===========  ===========  ===============

Hold, with PBD at the level of G and a 1 us edge, in mV. "I t / C" is the drift that the leak
deck's current and capacitance give by hand, and the last column is the PBIAS drift referred to
M1's gate. The rows with PBD 5 mV above or below agree with these to within 0.0001 mV in every
figure.

========  ======  =========  ==========  =========  ===========  ========  ============
corner    G (V)   AZG kick   PBIAS kick  AZG drift  PBIAS drift  I t / C   at M1's gate
========  ======  =========  ==========  =========  ===========  ========  ============
tt        0.70    +0.443     -0.068      -0.0002    -0.0003      -0.0002   -0.0002
tt        0.85    +0.443     -0.048      -0.0002    -0.0004      -0.0004   -0.0002
tt        1.00    +0.443     +0.023      -0.0002    -0.0004      -0.0004   -0.0003
tt        1.15    +0.443     +0.099      -0.0002    -0.0009      -0.0009   -0.0006
ss_hot    0.70    +0.457     -0.054      -0.0905    -0.0542      -0.0542   -0.0377
ss_hot    0.85    +0.457     -0.008      -0.0905    -0.0545      -0.0545   -0.0379
ss_hot    1.00    +0.457     +0.060      -0.0905    -0.0635      -0.0635   -0.0442
ss_hot    1.15    +0.457     +0.125      -0.0905    -0.3826      -0.3841   -0.2660
ff_cold   0.70    +0.425     -0.073      0.0000     +0.0007      +0.0007   +0.0005
ff_cold   0.85    +0.425     -0.071      0.0000     0.0000       0.0000    0.0000
ff_cold   1.00    +0.425     -0.032      0.0000     0.0000       0.0000    0.0000
ff_cold   1.15    +0.425     +0.059      0.0000     0.0000       0.0000    0.0000
sf_hot    0.70    +0.404     -0.058      -0.0795    -0.0542      -0.0542   -0.0376
sf_hot    0.85    +0.404     -0.031      -0.0795    -0.0545      -0.0545   -0.0377
sf_hot    1.00    +0.404     +0.040      -0.0795    -0.0635      -0.0635   -0.0440
sf_hot    1.15    +0.404     +0.109      -0.0795    -0.3825      -0.3840   -0.2651
fs_cold   0.70    +0.481     -0.080      0.0000     +0.0009      +0.0009   +0.0007
fs_cold   0.85    +0.481     -0.069      0.0000     +0.0001      +0.0001   0.0000
fs_cold   1.00    +0.481     -0.002      0.0000     0.0000       0.0000    0.0000
fs_cold   1.15    +0.481     +0.080      0.0000     0.0000       0.0000    0.0000
========  ======  =========  ==========  =========  ===========  ========  ============

The check passes. The worst case is ss_hot at G = 1.15 V, where -0.383 mV on PBIAS is -0.266 mV at
M1's gate. No case misses, so ``tests/test_az_hold.py`` lists none. The PBIAS kick changes sign
with G, because SAZG's and SAZN's channel charges and overlaps take their shares differently as
G moves against PBIAS.

Currents into PBIAS at ss_hot in fA, with PBIAS 1.958 pF at every corner. The sf_hot figures lie
within 0.03 fA of these, and at tt and the cold corners every current is under 1 fA.

======  ==========  ==========  ==========
G (V)   SAZG        SAZN        net
======  ==========  ==========  ==========
0.70    +267.6      -281.0      -13.4
0.85    +267.5      -281.0      -13.5
1.00    +265.3      -281.0      -15.7
1.15    +185.8      -281.0      -95.2
======  ==========  ==========  ==========

AZG kick in mV at G = 0.85 V against the fall time of AZ.

========  ========  ========  ========
corner    100 ns    1 us      2 us
========  ========  ========  ========
tt        +0.501    +0.443    +0.418
ss_hot    +0.519    +0.457    +0.427
ff_cold   +0.470    +0.425    +0.406
sf_hot    +0.451    +0.404    +0.382
fs_cold   +0.546    +0.481    +0.456
========  ========  ========  ========

Notes on the results
--------------------

The measured gm(ML)/gm(M1) is 0.68 to 0.70 at every corner. Each half of the pair carries about
60 nA, the tail's 400 nA less the 100 nA of the NCAS diode, shared by five halves. At that current
M1 (nfet 2/2) sits near weak inversion and ML (pfet 2/4) further up. With the estimate of 1.3 in
its place, the G = 1.15 V cases at ss_hot and sf_hot would give 0.72 mV and miss, and every other
case would pass.

SAZN draws 5 % more than SAZG supplies at 85 C, so PBIAS falls slowly at the hot corners. At
1.15 V the junction of SAZG has only 50 mV of reverse bias left against VNW, its current drops to
186 fA, and the drift grows sevenfold. During auto-zero the hot corners put PBIAS at 0.68 and
0.71 V, where PBIAS drifts by -0.054 mV, which is -0.038 mV at M1's gate. A separate n+ junction
of 1.25 times SAZG's area in the column (commit 76afe6f) drew a fifth more than SAZG supplied, and
PBIAS drifted by -0.224 mV there.

AZG relaxes from its kick towards VCOM through the junctions of SAZ, by -0.091 mV at ss_hot and
-0.080 mV at sf_hot with a 1 us edge (-0.103 mV and -0.089 mV with 100 ns). The verdict does not
include it. Added in magnitude to the worst referred PBIAS drift, it makes 0.357 mV.

At ff_cold and fs_cold with PBIAS at 0.7 V, SAZG puts 0.34 fA and 0.65 fA into PBIAS. In one more
run of the leak deck at ff_cold on commit 76afe6f (SAZG then 0.15 um long), with the device's igidl
printed, the model gave this current as gate-induced drain leakage of SAZG, whose gate stands
1.28 V above its PBIAS diffusion there. It moves PBIAS by a few microvolts.

The transient drift agrees with I t / C to 0.4 % or better in every hot case. The test holds the
ss_hot case at 1.15 V to 10 %, together with a PBIAS capacitance within 5 % of the four MiM units at
2 fF/um2.

Tests
-----

``tests/test_az_hold.py`` runs seven decks at the hot corners, four at a time: the bias deck at
ss_hot and sf_hot, the hold deck there at G = 0.7 V and 1.15 V, and the leak deck at ss_hot and
1.15 V for the hand check. The other tests judge made-up figures (the worst case in either order, a
case just past the limit, a missing, garbled or non-positive figure), read ngspice output, and
compare the decks with the schematic netlists of both blocks.

What was not run
----------------

No mismatch samples were run. The load mismatch enters only as PBD 5 mV off PBIAS, which changes
no figure by more than 0.0001 mV. G stays at one level through each run, and
its move after release to where MIN needs it was not run. It reaches PBIAS only through the channel
of SAZG, which is then off. The decks hold the schematic devices with drawn junctions, not the
extracted netlist. The ``.lib`` sections of the kit carry nominal passives, so the high and low R
and C of ss_hot and ff_cold in the limits file are not applied. Corners outside the limits file,
such as 85 C at 1.98 V, were not run.

Junction areas
--------------

The schematic netlist writes the drawn source and drain diffusion of every transistor (``ad``,
``as``, ``pd`` and ``ps``). Without them the kit's BSIM4 model falls back to a fixed junction
current whatever the temperature (review case AZ-5). Run that way at ss_hot and sf_hot
(``--no-diffusion``, on commit 76afe6f with the column's junction in place of SAZN, not rerun
since), both junctions on PBIAS pass about 10 fA, and the worst PBIAS drift is -0.012 mV at
1.15 V. Leakage figures must therefore come from decks with the drawn junctions or from the
extracted netlist.
