Slice
=====

``tobpix_slice`` is the block that the specification holds: one four-pixel cluster
(``tobpix_cluster4``, ``doc/cluster.rst``) and its column (``tobpix_column``, ``doc/column.rst``).
``tobpix/blocks/slice.py`` places both whole; ``make`` writes its schematic netlist
(``build/sky130/netlist/tobpix_slice.spice``, holding the cluster's, the OTA's and the column's
subcircuits before its own) and its xschem symbol. The slice has no layout yet: the cluster, the
guard and dummy rings and the column drawn as one cell stand under the pending row
``tobpix:cell:tobpix_slice``.

Ports and joins
---------------

=========================================  ================  ===============================================
port                                       kind              meaning
=========================================  ================  ===============================================
VDD, VDDPIX, VSS                           supply            column supply, cluster supply, ground
VNW, VCOM, VRST, VREF                      reference         N-well, gain-stage reference, reset level, DDS
                                                             reference and dark output level
IREF                                       bias              100 nA into the column's mirror
SEL1 to SEL4                               logic, low        pixel select
PREB, AZ                                   logic             BUS precharge (active low), auto-zero
RST, RSEL, SHS, SHR, CB, RSTF, XFER        logic             as in the column and the cluster
OUT                                        analog out        DDS output
PD1 to PD4, BUS, INT, COL                  test access       photodiode anodes, bus, integration node,
                                                             column line
=========================================  ================  ===============================================

The plan names PRE; the slice takes PREB, the precharge gate itself, because its rising edge
must take 20 us and an inverter in the slice would make it fast (cluster review case EX-1). The
blocks share VSS, VCOM, VRST, RSEL and COL, and four lines that leave the slice nowhere: TAIL,
PBIAS, PCAS and NCAS, the gain stage's tail and the bias of its load and cascodes, which the
column makes from IREF. The cluster's supply (VDDPIX) and the column's (VDD) stay apart, so the
cluster's current can be measured. The slice also makes the complements SEL1B to SEL4B of the
select lines for the cluster's anode clamps, one minimum inverter (MSELkN, MSELkP, 0.42/0.15) a
pixel on VDDPIX, as the plan asks; brought in from outside, a complement that lagged past the
precharge release held BUS at VNW through the clamp and cost the next frame 15 % (review case
AC-3). ``tests/test_slice.py`` holds these joins.

How the bench takes the slice
-----------------------------

The pixel bench (``benches/pixel.sch``, ``doc/readout_bench.rst``) places ``tobpix_cluster4`` and
``tobpix_column`` side by side with the four select inverters drawn from kit devices, wired as the
slice wires them (``tests/test_pixel_netlist.py`` compares the two instance lines and the eight
transistors with the slice's topology). signoff supplies the cluster from
its own extraction and the column from its schematic netlist, because the column has no layout
yet (``[[cell]] tobpix_column`` with no layout in ``signoff/tobpix_sky130.toml``). So every row
that the loop part measured on the extracted cluster is still measured on it, and the column's
share is the schematic's. Because the bench holds a cell with no layout, signoff judges each of
its rows on the item ``ROW/schematic`` and leaves ``ROW`` itself unmeasured; both stand in
``signoff/pending``. ``make standin`` does the same runs with the stand-in photodiode.

Frame sequence
--------------

After the loop part (``doc/readout_bench.rst``) the run sets ``readout = 1``, resets the circuit
and runs one transient: every source starts at 0 V, so the operating point has every node at 0 V,
and the supplies, references and IREF rise over the first 10 us. Six frames of 8.3 ms follow,
frame k from k x 8.3 ms. Frames 0 to 4 read pixel 1 at 0, 200, 400, 600 and 800 fA. In frame 5
the selection moves on: pixel 1, lit at 800 fA, is deselected and pixel 2 is read at 200 fA
(review case R3-4). SEL1B to SEL4B come from one inverter a pixel, drawn from kit devices as the
slice makes them.

===============  ================================================================================
time in frame    event
===============  ================================================================================
0                the photocurrent on PD1 steps to the frame's (0, 200, 400, 600, 800 fA); RSEL, PREB
                 fall, AZ and RST rise (in frame 0 while the supplies rise). PD2 to PD4 stay at 800 fA.
                 In frame 5 SEL1 rises, SEL2 falls and PD2 steps to 200 fA
50 to 51 us      AZ falls, over ``azfall`` (1 us unless set)
60 to 80 us      PREB rises (MPRE opens)
80 to 1580 us    settle, 1.5 ms; RST holds INT at VRST until 1560 us
1580 to 1591 us  RST high; its 1 us exponential fall releases INT and starts integration
1592 to 8092 us  integration window (bus_hold), 6.5 ms to the fall of SHS
7992 to 8092 us  SHS
8100 to 8111 us  RST high, the same pulse and fall as the first
8120 to 8220 us  SHR
8222 us          RSEL high (the park follower takes COL), RSTF opens
8223 us          XFER closes
8232 to 8284 us  CB closes; OUT is read at 8272 us
8286, 8288 us    XFER opens, RSTF closes
===============  ================================================================================

RSEL stays low from the start of the frame, before the reset release that starts integration,
until after SHR, as the column's follower rule asks (review case B2-1). RST holds INT through
auto-zero and the settle, because MIN conducts while the loop settles and would otherwise charge
the floating INT (review case RV-4); it drops for 20 us so that the reset that starts integration
is an 11 us pulse with the same exponential fall as the one before SHR (review case CL-5). Logic
edges take 200 ns.

Figures of the readout
----------------------

=================  ===================================================================================
figure             definition
=================  ===================================================================================
bus_hold_mv        BUS - VNW averaged over each frame's integration window, the one of largest
                   magnitude (each window is printed as bus_hold_fK_mv)
dds_dark_mv        OUT - VREF in frame 0
dds_swing_v        OUT of frame 4 less OUT of frame 0
dds_nonlin_pct     largest deviation of frames 2 and 3 from the line through frames 1 and 4, in % of
                   the frame 1 to 4 span
dds_gain           OUT of frame 4 less frame 0 over the same difference of V_s - V_r, read on COL
pass               1 when every row of the limits file that each run must meet alone holds (the
                   pixel bench's rows with no statistic, stretch rows left out), else 0
bus_first_rst_mv   BUS - VNW at 1580 us of frame 0, just before the reset that starts the first
                   integration after power-up (review case DR-8)
int_kick_mv        INT - VRST 9 us after each integration-start reset is released, largest
                   magnitude (review case DR-4)
charge_ratio_f1    (rise of INT in frame 1 less frame 0) over (frame 4 less frame 3): frame 1's charge
                   against 200 fA's worth measured between the two brightest frames (review case DR-9)
crosstalk_pct      (rise of INT in frame 5 less frame 1) over (frame 4 less frame 3), in %: what the
                   just-deselected lit pixel adds to the next pixel's 200 fA frame (review case R3-4)
int_top_v          highest INT at the end of a window
out_top_v          highest OUT
=================  ===================================================================================

The post script also prints the per-frame OUT - VREF (dds_out_fK_mv) and rise of INT
(int_rise_fK_mv), and from the loop part the net dark current into the held INT (int_dark_fa)
and its change from the bottom to the top of the INT range (int_leak_change_fa). It fails a
run whose G lies within 50 mV of a rail at the end of the settle or of the window of any frame,
whose log lacks a frame (a readout that never reached its sample window) or a reading, or holds a
value it cannot parse, and a run in which OUT does not rise from the 200 fA frame to the 800 fA
frame, INT rises no more at 800 fA than at 600 fA, or V_s - V_r does not grow from the dark frame
to the 800 fA frame. ``tests/test_pixel.py`` holds each figure against hand calculations on
made-up logs, with cases just past each limit and the worst picked in either order;
``tests/test_pixel_hand.py`` holds one real run on the schematic netlists against hand values
of the DDS gain (C / 2 C_F = 5.5), the INT step per 200 fA (1.3 fC on 34.4 to 38.5 fF on the
schematic) and the swing.

Five corners
------------

``python -m tobpix.standin --jobs 6`` (the runs of ``make standin``), run outside CI on commit
8f07a82 with six runs at once: the extracted cluster with the stand-in photodiode (rs_int = 0),
the column's schematic and the select inverters from kit devices. signoff's own runs of this bench
give no figures (review case DR-2), so these are the figures of the rows, and they sign nothing
off. The 325 runs took 816 s, 15.0 s a run on average at six at once.

=====================  ======  ======  =======  ======  =======  ==========================
figure                 tt      ss_hot  ff_cold  sf_hot  fs_cold  row (limit)
=====================  ======  ======  =======  ======  =======  ==========================
pd_bias_mv             -1.02   -0.90   -1.11    -0.99   -1.02    pd_bias (30)
inj_eff                0.990   0.983   0.991    0.982   0.991    inj_eff (0.95)
bus_hold_mv            -0.97   -0.89   -1.05    -0.99   -0.96    bus_hold (30)
dds_dark_mv            12.1    340.4   14.0     429.2   13.2
dds_swing_v            0.683   0.604   0.787    0.695   0.684    dds_swing (0.5)
dds_nonlin_pct         0.03    0.14    0.13     0.07    0.07     dds_nonlin (3)
dds_gain               5.522   5.514   5.530    5.523   5.525
out_top_v              0.845   1.094   0.951    1.274   0.847
int_top_v              0.370   0.417   0.388    0.450   0.369
INT rise, dark (mV)    0.4     61.7    0.2      78.0    0.2
INT rise, 800 fA (mV)  126.6   173.8   145.0    206.6   126.4
bus_first_rst_mv       -0.96   -0.86   -1.05    -0.95   -0.96
int_kick_mv            -7.17   -6.83   -7.62    -6.79   -7.36
charge_ratio_f1        0.978   0.991   0.979    0.990   0.980    charge_ratio_f1 (0.99)
crosstalk_pct          -0.001  -0.172  0.001    -0.167  -0.003   crosstalk (1)
int_dark_fa            2.24    456     1.7      504     1.81
int_leak_change_fa     0.0     -1.8    -0.0     -4.7    0.2
m1_vds_mv              193     231     155      209     171      m1_vds (150)
m1c_vds_mv             374     435     274      360     355      m1c_vds (100)
supply_ua              0.057   0.058   0.056    0.059   0.055    cluster_supply (2, stretch)
leak_pct               0.005   -0.011  -0.014   -0.009  -0.014   leak_deselected (1, stretch)
pass                   1       1       1        1       1
=====================  ======  ======  =======  ======  =======  ==========================

Every locked row holds at every corner. Of our own rows crosstalk holds (0.17 % at worst), and
charge_ratio_f1 misses at 27 C and below (0.978 to 0.980) and just meets at 85 C (0.990 and
0.991). The anode clamps took the crosstalk of a moved selection from 4 to 9 % to under 0.2 %
(review case R3-4), and the wiring of G (``doc/cluster.rst``, Floorplan) took charge_ratio_f1 from
0.91 to 0.93 to 0.98 (review cases DR-9, DF-1, DF-2). The balance sits about 0.1 mV further under
VNW than before this work (-0.90 and -0.99 mV at the hot corners, where it was -0.77 and
-0.87 mV), so the dark current into INT at 85 C rose from 0.38 and 0.43 pA to 0.46 and 0.50 pA and
the dark output to 0.34 and 0.43 V above VREF. The 800 fA frame reaches 1.274 V at sf_hot, 0.28 V
under the column's bend. The design target of row pd_bias_hot (stretch, 0.5 mV at the hot
corners) is still missed. The reset kick is -6.8 to -7.6 mV; the plan allows 10 mV (review case
DR-4).

Mismatch
--------

From the same run, 40 samples (seeds 1 to 40, the kit's mismatch on every device of the cluster,
the column and the select inverters) at every corner. At ss_hot and sf_hot the corner's supply is
already 1.62 V, so the reduced-supply rows take the same runs.

==========  ======  ===================  ==========  ==========  ==========  =============  =======
corner      VDD     pd_bias_mv           inj_eff     dds_nonlin  dds_swing   dds_dark_mv    pass
                    mean, sigma          least       pct, most   V, least    mean, sigma
==========  ======  ===================  ==========  ==========  ==========  =============  =======
tt          1.8     -1.023, 0.009        0.990       0.09        0.680       12.21, 0.54    40 / 40
tt          1.62    -1.068, 0.016        0.990       0.08        0.680       12.76, 0.47    40 / 40
ss_hot      1.62    -0.895, 0.012        0.982       0.15        0.602       338.75, 5.57   40 / 40
ff_cold     1.98    -1.115, 0.012        0.991       0.14        0.785       14.07, 0.67    40 / 40
ff_cold     1.62    -1.155, 0.017        0.991       0.12        0.783       15.39, 0.73    40 / 40
sf_hot      1.62    -0.994, 0.015        0.981       0.17        0.692       428.66, 7.70   40 / 40
fs_cold     1.98    -1.016, 0.009        0.991       0.20        0.682       13.02, 0.58    40 / 40
fs_cold     1.62    -1.044, 0.016        0.991       0.13        0.681       13.95, 0.63    40 / 40
==========  ======  ===================  ==========  ==========  ==========  =============  =======

Every sample passes every per-sample row at every corner and supply, so yield_low_vdd is 1.0 at
each corner. Over all 320 sampled runs charge_ratio_f1 lies between 0.977 and 0.992 and
crosstalk_pct between -0.29 % and +0.03 %. Before the load auto-zero, 17 and 19 of 40 samples at
ss_hot and sf_hot fell under 0.95 efficiency (review cases R3-1, FD-1). The dark spread holds 2 mV
at tt and the cold corners and misses at the hot corners (below).

Dark spread at 85 C
-------------------

At 85 C the selected photodiode conducts about 0.45 pA per millivolt of bias, so a sample whose
balance sits 10 uV off the mean integrates 29 aC more dark charge over the 6.5 ms window. On the
41 to 47 fF of INT, through the follower (0.975) and the DDS gain of 5.5, that is 3.4 to 3.9 mV at
OUT, about 370 mV of OUT per mV of bias (review case R3-2). The same charge carries the signal, so
the ratio of swing to dark spread does not depend on C_INT or the gain:

    swing / sigma(dark) = I(800 fA) / (g(PD) sigma(bias)) = 800 fA / (0.45 pA/mV x sigma(bias))

and the rows need at least 0.5 V over 2 mV, 250, which asks for a bias sigma of 7 uV or less.
The simulation gives 0.602 V / 5.57 mV = 108 at ss_hot with a bias sigma of 12.3 uV (the formula
gives 145) and 0.692 V / 7.70 mV = 90 at sf_hot with 15.4 uV (115). The auto-zero's own kT/C on
C_AZ (200 fF) at 85 C is 0.16 mV rms, which the mismatch samples do not simulate and which would
make a real array's dark spread at 85 C twenty times larger than the row.

The present design and four earlier attempts were run against the row at the hot corners, each
over mismatch with the kit's mismatch sections, outside CI:

===  ==========================================  ================  ===================  ===========
no   design                                      run               bias sigma (uV)      dark sigma
===  ==========================================  ================  ===================  ===========
1    T-switch, offset stored on AZG (main at     40 samples of     6400 (ss_hot)        OUT at the
     9cf0830)                                    the loop part                          rail in 10
                                                                                        of 20 (FD-1)
2    load auto-zero, C_AZ one plate of 100 fF,   20 samples at     29 (ss_hot)          11.9 mV
     pfet switch on PBIAS                        ss_hot
3    load auto-zero, C_AZ 200 fF, pfet switch    40 samples at     10 and 10            3.9 and
     0.15 um long on PBIAS                       each hot corner                        4.7 mV
4    complementary switch, SAZG 0.5 um long      ``make standin``  15.5 and 19.6        6.37 and
     (main at 28384bd)                           of 2ce8906                             9.39 mV
5    the present design (4, with the anode       Mismatch, above   12.3 and 15.4        5.57 and
     clamps and G's new wiring)                                                         7.70 mV
===  ==========================================  ================  ===================  ===========

Attempts 2 and 3 were run on the extracted clusters of intermediate layouts (commits between
158ee89 and 1b0f1e4), with the stand-in deck of that time. Attempt 3 came closest and was dropped
because its pfet alone could not pass PBIAS at -40 C and 1.62 V (review case LA-4). The bias
sigma comes from the charge that the switches leave on AZG and PBIAS, which varies with each
sample's thresholds; it falls with a larger C_AZ, and the cluster has no room for a third plate.
dark_spread and dark_spread_low_vdd therefore stay unmet at ss_hot and sf_hot, best figure
3.9 mV (attempt 3, ss_hot) and 5.57 mV with the present design, and stand in ``signoff/pending``.

AZ edge
-------

The balance at the hot corners against the fall time of AZ, one run each of the present deck and
netlists outside CI (commit 8f07a82):

==========  ================  ================  ================
corner      100 ns            1 us              2 us
==========  ================  ================  ================
ss_hot      -1.26 mV, 0.988   -0.90 mV, 0.983   -0.86 mV, 0.983
sf_hot      -1.35 mV, 0.986   -0.99 mV, 0.982   -0.96 mV, 0.982
==========  ================  ================  ================

Each cell gives pd_bias_mv and inj_eff; every run passes every per-sample row, and the swing
stays within 3 mV of the 1 us figure (review cases TS-1, HB-1). The 1 us column is the corner's
run under Five corners, above.

Run time
--------

One run simulates seven 8.08 ms loop points and 49.8 ms of readout. CI runs 325 of them in
``make standin`` on two cores within its hour, so one run has to take about 10 s on one core at
every corner. At commit 63873b7 a run took 21.5 s (ss_hot) to 28.5 s (fs_cold). The sixth frame
(frame 5, the moved selection) made the readout a fifth longer: on commit 8f07a82 one tt run took
13.0 s of CPU on one core while five other runs shared the machine, and the 325 runs of Five
corners averaged 15.0 s at six at once. The measurements below are of the five-frame deck.

Measurement
~~~~~~~~~~~

Each deck was written by ``tobpix.standin.deck()`` for the corner's own point, the same text that
``python -m tobpix.standin`` writes, and run in its own folder with the stand-in's ``.spiceinit``
as ``taskset -c 4 ngspice -b pixel.spice``, timed by ``/usr/bin/time`` (CPU seconds below). The
old deck is commit 63873b7's, the new one commit 427e39c's, both on the cluster of commit 63873b7,
before the load auto-zero. This machine's speed drifted by up to
30 % over the afternoon, with and without other work on it, so the two decks were run side by
side, on cores 4 and 5 and then swapped, while another engineer's stand-in run of five jobs
shared the machine. The first column is the old deck alone on the idle machine earlier the same day.

=======  ==============  ==============  ==============  ==========  ===================
corner   old, idle (s)   old, loaded     new, loaded     new / old   new, scaled to idle
=======  ==============  ==============  ==============  ==========  ===================
tt       25.1            31.4, 34.9      10.1, 10.6      0.29-0.34   7.3 to 8.5 s
ss_hot   21.5            22.5, 23.9      9.8, 9.9        0.42-0.44   9.0 to 9.5 s
ff_cold  23.4            23.8, 24.2      10.5, 10.6      0.44        10.3 s
sf_hot   25.8            26.3, 27.2      9.0, 9.2        0.34        8.8 s
fs_cold  28.5            30.9, 34.5      11.5, 13.4      0.33-0.43   9.4 to 12.3 s
=======  ==============  ==============  ==============  ==========  ===================

The Newton iteration counts (ngspice ``rusage``) do not drift with the machine. The new deck takes
40 400 (tt), 42 500 (ss_hot), 50 500 (ff_cold), 40 700 (sf_hot) and 48 900 (fs_cold). The old one
took 97 200 at tt, 38 700 of them in the loop part and 58 500 in the readout, besides 3.4 s of
model loading. At 0.2 ms an iteration, which the old deck's idle runs give to within 10 %, that is
about 8.5 s at tt, ss_hot and sf_hot and 10 to 11 s at the two cold corners, where each of the
seven loop operating points takes about 2000 iterations of gmin stepping against 900 at tt. The
cold corners therefore sit at the 10 s bound, not under it.

What changed
~~~~~~~~~~~~

==========================  ======================================  ==============================
change                      effect on one run                       figures against the old deck
==========================  ======================================  ==============================
model section written out   3.4 s of model loading to 0.15 s        all 340 printed values equal
as ``.include`` cards                                               (tt, tt seed 1, ss seeds 1-3)
anode check on the          one operating point fewer per loop      not compared on its own
transient's own operating   point, 900 to 2000 iterations each
point
loop: 200 us ceiling,       transient iterations 26 600 to 8 800    see the accuracy table
trtol 35, 1e-19 C,          at tt
Vread steps, noopiter
readout: reltol 2e-5,       58 500 iterations to 25 300 at tt       see the accuracy table
trtol 140, trapezoidal
rule, 100 us ceiling
Vmark: 10 steps on each     about 940 iterations in the loop        holds the 85 C balance
fall of AZ                  part at ss_hot                          (see below)
==========================  ======================================  ==============================

The frames' OUT follows the Newton tolerance far more than the step control. At tt, reltol 1e-5
with the old step control put every frame within 0.05 mV of the reference, and a 1 us ceiling or a
1e-21 C charge tolerance at reltol 1e-4 did not. Writing only the kit files that the bench's four
devices need would save a further 0.1 s of parsing and was left out.

Three settings were tried and dropped. trtol 70 in the loop part moved inj_eff at ss_hot by
0.0073. A 1e-18 C charge tolerance with the trapezoidal rule moved OUT at tt by up to 3.7 mV, and
trtol 200 in the readout moved OUT at ss_hot by up to 14 mV.

The fall of AZ
~~~~~~~~~~~~~~

At 85 C the dark current into INT changes by about 0.45 pA a millivolt of the loop's balance
(P3-1), and the balance is set when AZ releases, so a few microvolts there move the frames' OUT
by millivolts. With ngspice's own step control over the fall, the loop part at ss_hot put G
0.4 mV and pd_bias 19 uV from the reference, and with 10 steps on the fall 0.15 mV and 7 uV. In
the readout at reltol 3e-5 and trtol 140, OUT at ss_hot moved by up to 41 mV with 10 steps on the
fall and by less than 0.9 mV with 100. The deck's reltol 2e-5 sits 1.5 times inside
that setting. ``azfall`` sets the fall time of AZ in both parts. Runs with 100 ns and 2 us at tt
gave pd_bias -0.59 mV and -1.51 mV, against -1.50 mV with 1 us, on the T-switch cluster; the
present cluster's edge sweep is under AZ edge, above.

Accuracy
~~~~~~~~

The reference runs are commit 427e39c's deck with gear integration and the default trtol
throughout, reltol 1e-5, a 1e-21 C charge tolerance and a 1 us step ceiling in both parts. They
took 147 s (tt) and 198 s (ss_hot). "Moved" is the new deck less the reference.

=====================  ==========  ==============  ===========  ==============  =======
figure                 tt ref      tt moved        ss_hot ref   ss_hot moved    allowed
=====================  ==========  ==============  ===========  ==============  =======
pd_bias_mv             -1.507      +0.005          -2.049       +0.007          0.02
inj_eff                0.97923     +0.00001        0.97058      +0.0001         0.002
inj_eff_settle         0.87478     +0.0022         0.97352      +0.0001
leak_pct               0.069       -0.014          -0.039       +0.118
charge_ratio           0.95612     +0.0003         0.97188      +0.0005
int_dark_fa            4.87        -0.28           1041.5       -3.6
int_leak_change_fa     0.33        -0.31           -1.85        -0.11
g_high_v               1.02440     +0.00012        0.98093      +0.00015
bus_hold_mv            -1.146      +0.002          -1.584       +0.004          0.02
bus_first_rst_mv       -1.147      +0.002          -1.723       +0.005
dds_dark_mv            10.20       +0.24           602.11       -2.01           1
OUT of frames 1-4, mV  158 to 683  -0.16 to +0.03  745 to 1187  -2.23 to -2.08  1
dds_swing_v            0.67298     -0.0004         0.58458      -0.0002
dds_nonlin_pct         0.014       +0.025          0.108        +0.009          0.05
dds_gain               5.5230      -0.0036         5.5206       +0.0002
int_kick_mv            -6.223      +0.107          -6.132       +0.137
charge_ratio_f1        0.84981     +0.0001         0.96034      +0.0001
int_top_v              0.36719     +0.00016        0.46182      -0.00022
=====================  ==========  ==============  ===========  ==============  =======

Every figure holds its allowance at tt. At ss_hot the frames' OUT lies 2.0 to 2.2 mV under the
reference in all five frames, twice the 1 mV allowed, while swing, gain and nonlinearity, which
take differences of frames, hold theirs. The balance after the fall of AZ is 4 uV off, which
shifts the dark current by about 2 fA and every frame's INT by 0.2 mV. The old deck against its
own reference (the frames' AZ then fell at 50.2 us) was 0.56 mV off at ss_hot and 0.73 mV at tt,
where its dds_nonlin_pct was 0.135 too high. Bringing ss_hot under 1 mV took reltol 1e-5 and 100
steps on each frame's fall of AZ (OUT within 0.8 mV), about 12 000 more iterations in the
readout, which would put every corner over 10 s. No reference was run at the other three corners.

On the cluster and five-frame deck of commit e84b319 a ``python -m tobpix.standin --samples 2``
run took 9.4 to 14.1 s a run at five at once on a machine shared with other work. The six-frame
deck's figures are under Run time, above. The mismatch samples at ss_hot that gave no figures on the T-switch cluster (OUT at the supply in
every frame) all give figures on the present one.

Review cases on the frame
-------------------------

The figures below come from the run of commit 8f07a82 (Five corners, above).

* DR-8, power-up: from every node at 0 V with a dark first frame, BUS sits 0.86 to 1.05 mV under
  VNW just before the reset that starts the first integration at the five corners, within the
  30 mV asked. The column's hold of PBIAS returns to PBD so that PBIAS settles within the first
  auto-zero (review case LA-1).
* DR-4: the reset kick is -6.8 to -7.6 mV at the corners (10 mV allowed), and the leak into the
  held INT changes by -1.8 fA (ss_hot) and -4.7 fA (sf_hot) from 0.25 V to 0.55 V (20 fA
  allowed). The net dark current into INT at the hot corners is +0.46 and +0.50 pA, the
  photodiode's own current at the loop's balance (P3-1).
* DR-9: frame 1 receives 0.978 to 0.980 of 200 fA's charge at 27 C and below and 0.990 and 0.991
  at 85 C, against the 0.99 of our row charge_ratio_f1. What is left is the dark frame: after
  auto-zero G climbs logarithmically in the dark, and its move reaches INT through G's remaining
  0.42 fF to BUS, INT and AZG (review case DF-1), while the lit frames pay for the 25 mV that G
  jumps at each reset release, which MRST's own overlap causes through INT (DF-3). Taking every
  RST wiring capacitance out of the netlist gives 0.979 at tt, so the rest is in G's wiring and the
  device. Three designs were run: G's rail under C_AZ's plates (0.929 at tt), G's wiring reworked
  with the clamps (0.968), and RST's line moved a pitch further from BUS (0.977, the present).
* R3-4: pixel 2's 200 fA frame right after pixel 1, lit at 800 fA, is deselected rises within
  0.17 % of frame 1's at the five corners and within 0.29 % over every mismatch sample, against
  our row crosstalk (1 %). As a second reading of the figure, the same run at tt with pixel 1's
  clamp held off (SEL1B at VDDPIX in the deck, one run outside CI) gives +0.72 %, where PD1's
  0.125 fF to BUS and AZG and an anode rising about 95 mV over the window (review case R3-4) give
  0.9 % by hand. Pixel 1 is the least coupled anode: PD2 and PD3 have 0.40 fF to BUS and AZG,
  and PD4 0.18 fF to BUS and INT, so unclamped they would give the 4 to 9 % of the review case.
  With the clamps every deselected anode sits at VNW, whichever pixel was read last.
* DR-7: dds_swing is 0.604 V at ss_hot and 0.787 V at ff_cold; both hold 0.5 V.
* B2-1: the dark-frame spread is 0.54 mV (1.8 V) and 0.47 mV (1.62 V) over 40 samples at tt,
  against 2 mV.

Crossings
---------

The crossings that the five corners leave out, one run each outside CI with the stand-in
photodiode, on the present deck and netlists (commit 8f07a82):

=============================  ========  =======  ======  ======  ======  ========  =====  ======  ======  ====
condition                      pd_bias   inj_eff  swing   nonlin  dark    OUT top   M1     ratio   cross   pass
                               (mV)               (V)     (%)     (mV)    (V)       (mV)   f1      (%)
=============================  ========  =======  ======  ======  ======  ========  =====  ======  ======  ====
ss, -40 C, 1.62 V              -1.03     0.991    0.682   0.08    13.5    0.846     166    0.981   0.00    1
sf, -40 C, 1.62 V              -0.96     0.991    0.681   0.15    12.6    0.844     149    0.982   0.00    1
ff, -40 C, 1.62 V              -1.02     0.992    0.685   0.08    13.5    0.848     151    0.981   0.00    1
ff, -40 C, 1.98 V, R, C high   -0.86     0.992    0.600   0.13    10.5    0.760     155    0.981   0.00    1
ss, 85 C, 1.62 V, R, C low     -1.14     0.983    0.805   0.06    574.9   1.529     231    0.993   -0.29   1
ff, 85 C, 1.62 V               -0.91     0.981    0.696   0.10    395.7   1.242     208    0.990   -0.21   1
fs, 85 C, 1.62 V               -0.96     0.983    0.695   0.07    417.3   1.263     228    0.991   -0.22   1
tt, 85 C, 1.62 V               -0.96     0.982    0.696   0.09    420.6   1.266     219    0.991   -0.21   1
=============================  ========  =======  ======  ======  ======  ========  =====  ======  ======  ====

Every locked per-sample row holds at every crossing, the 85 C crossings at 1.62 V among them,
where the design before the load auto-zero drove OUT into the supply (review cases P3-1, R3-3).
The highest OUT is 1.529 V (slow transistors, low R and C, 85 C), 0.02 V under the column's bend,
where it was 1.449 V before the balance moved 0.1 mV further under VNW; the swing there holds with
0.06 % of nonlinearity. crosstalk holds at every crossing, and charge_ratio_f1 misses at -40 C as
at the cold corners. M1 keeps 149 mV of Vds at sf, -40 C, 1.62 V, 1 mV under the 150 mV of our own
row m1_vds, which that row does not run (it holds at the five corners). Two crossings failed on
the way and were mended: SAZG alone did not pass PBIAS at slow pfet, -40 C and 1.62 V (bus_hold
-32 and -42 mV, review case LA-4), and SAZG 0.15 um long leaked from G into PBIAS at fs, 85 C,
1.62 V (inj_eff 0.922, review case HR-2).

Dim end
-------

The pixel bench's frames start at 200 fA, so they say nothing about the dimmest signals. The
dim-end bench (``benches/dim.sch``) is the pixel bench's readout transient alone: the same
sources, power-up, frame timing and step control, with ``readout = 1`` from the start and four
frames on pixel 1 instead of five. Pixels 2 to 4 stay lit at 800 fA, and every frame prints the
readings of the pixel bench's frames.

=====  =======  ======================
frame  pixel 1  deviation allowed
=====  =======  ======================
0      0 fA     (the line's start)
1      20 fA    10 %
2      50 fA    5 %
3      200 fA   (the line's end)
=====  =======  ======================

The line runs through OUT - VREF of the dark and the 200 fA frames, and a frame's deviation is
its distance from the line as a percentage of the line's rise above dark at that current:

    deviation = (OUT_k - line_k) / (line_k - OUT_dark) x 100

So at tt below, the line reaches 12.10 + 0.1 x (179.29 - 12.10) = 28.82 mV at 20 fA, and an OUT
of 24.98 mV lies 3.84 mV under it, -23.0 % of the 16.72 mV rise. The dark frame runs exactly as
the pixel bench's frame 0 does, which is why the deck keeps Vread. At tt both give OUT - VREF of
12.10 mV and an INT rise of 0.354 mV (the runs of commit 8f07a82 in Five corners and below).

``make dim`` extracts the cluster and runs ``python -m tobpix.dim`` on the same stand-in as
``make standin`` (the kit photodiode with rs_int = 0, the column from its schematic), one run a
corner of ``signoff/tobpix_sky130.limits.toml``, each in its own folder under ``build/dim/runs``
with one ngspice thread and seed 1, no mismatch. ``--corner`` picks corners, ``--jobs`` sets the
runs at once and ``--out`` the folder, which receives ``table.md`` and ``report.json``. A missed
target is printed as a figure. The command fails when a run fails or a frame or reading is
missing or cannot be parsed, and it is not part of ``make signoff``, ``make test`` or CI.
``tests/test_dim.py`` holds the arithmetic on made-up logs with cases just inside and outside each
target in both signs, the refused logs, the schedule of the netlisted deck, and one real run on
the schematic netlists at tt, whose INT rise at 200 fA must come within 25 % of 1.30 fC
(200 fA over 6.492 ms) on 36.5 fF, 35.6 mV.

Figures
~~~~~~~

The cluster of commit 8f07a82, run there as ``taskset -c 6,7 python -m tobpix.dim --jobs 2``
with two runs at once (6.2 to 9.4 s a run). The first figures of this bench, on commit df60744
(G's rail under C_AZ's plates' edge, before the clamps), were -41 to -72 % at 20 fA and -16 to
-26 % at 50 fA at 27 C and below.

=======  ===============================  ===========================  ========  ========
corner   OUT - VREF (mV)                  INT rise (mV)                20 fA     50 fA
         0, 20, 50, 200 fA                0, 20, 50, 200 fA            (%)       (%)
=======  ===============================  ===========================  ========  ========
tt       12.10, 24.98, 50.61, 179.29      0.35, 2.77, 7.52, 31.36      -23.0     -7.9
ss_hot   340.36, 355.23, 377.51, 490.45   61.69, 64.46, 68.62, 89.56   -0.9      -1.0
ff_cold  14.01, 28.95, 58.47, 206.44      0.23, 3.02, 8.49, 35.85      -22.4     -7.6
sf_hot   429.23, 446.42, 472.22, 601.63   77.97, 81.15, 85.93, 109.93  -0.3      -0.3
fs_cold  13.15, 26.16, 51.48, 181.29      0.21, 2.66, 7.42, 31.27      -22.6     -8.8
=======  ===============================  ===========================  ========  ========

Both targets are met at the hot corners and missed at 27 C and below, where the dim frames fall
under the line: 20 fA by 22 to 23 % against 10 %, 50 fA by 8 to 9 % against 5 %. In the INT rise
at tt (about 38.5 fF) the 20, 50 and 200 fA frames fall 15, 16 and 13 aC short of the slope that the
pixel bench's two brightest frames give through zero, and the dark frame rises 14 aC. Both come
from G. In the dark G climbs logarithmically for the
whole frame and pushes charge through its wiring into INT (review case DF-1), and in a lit frame
G jumps 25 mV at the reset release, through MRST's overlap, INT and INT's wiring to BUS (DF-3),
and the photocurrent pays for its way back. At 85 C the dark current settles G within
microseconds, so neither shows. On the schematic netlists at tt the same deck gives -2.6 % and
-0.9 % (one run on commit df60744), so the loss comes with the layout's parasitics. Meeting the
targets would take about 0.2 fF from G to BUS, INT and AZG in all, half of the present 0.42 fF, and
less wiring from INT to BUS; both are left open in ``signoff/pending`` under the charge_ratio_f1
row, which this bench shares its cause with.
