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
cluster's current can be measured. ``tests/test_slice.py`` holds these joins.

How the bench takes the slice
-----------------------------

The pixel bench (``benches/pixel.sch``, ``doc/readout_bench.rst``) places ``tobpix_cluster4`` and
``tobpix_column`` side by side, wired as the slice wires them (``tests/test_pixel_netlist.py``
compares the two instance lines with the slice's topology). signoff supplies the cluster from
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
and the supplies, references and IREF rise over the first 10 us. Five frames of 8.3 ms follow,
frame k from k x 8.3 ms:

===============  ================================================================================
time in frame    event
===============  ================================================================================
0                the photocurrent on PD1 steps to the frame's (0, 200, 400, 600, 800 fA); RSEL, PREB
                 fall, AZ and RST rise (in frame 0 while the supplies rise). PD2 to PD4 stay at 800 fA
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

``make standin`` (``python -m tobpix.standin``), run outside CI on commit bfc60f4 with six runs at
once: the extracted cluster with the stand-in photodiode (rs_int = 0) and the column's schematic.
signoff's own runs of this bench give no figures (review case DR-2), so these are the figures of
the rows, and they sign nothing off.

=====================  ======  ======  =======  ======  =======  =================
figure                 tt      ss_hot  ff_cold  sf_hot  fs_cold  row (limit)
=====================  ======  ======  =======  ======  =======  =================
pd_bias_mv             -1.51   -2.05   -0.69    -1.86   -0.77    pd_bias (30)
inj_eff                0.979   0.970   0.983    0.964   0.983    inj_eff (0.95)
bus_hold_mv            -1.15   -1.58   +0.33    -1.33   -0.44    bus_hold (30)
dds_dark_mv            10.3    601     12.5     574     11.1
dds_swing_v            0.674   0.585   0.773    0.664   0.674    dds_swing (0.5)
dds_nonlin_pct         0.15    0.08    0.03     0.33    0.04     dds_nonlin (3)
dds_gain               5.523   5.521   5.531    5.523   5.526
out_top_v              0.834   1.337   0.936    1.387   0.835
int_top_v              0.367   0.462   0.384    0.471   0.366
INT rise, dark (mV)    0.0     109.6   -0.1     104.2   -0.2
INT rise, 800 fA (mV)  123.4   218.0   141.0    226.9   122.9
bus_first_rst_mv       -1.15   -1.72   -0.29    -1.49   -0.43
int_kick_mv            -6.43   -6.40   -6.57    -6.26   -6.48
charge_ratio_f1        0.850   0.957   0.834    0.954   0.840
int_dark_fa            4.8     1041    3.5      947     3.5
int_leak_change_fa     0.3     -1.9    -0.1     -5.4    0.0
pass                   1       1       1        1       1
=====================  ======  ======  =======  ======  =======  =================

Every locked row holds at every corner. At the hot corners the dark current into INT, about
1 pA with INT held and about 0.7 pA over a floating frame, almost all of it the selected
photodiode's at the loop's balance of -1.3 to -2.1 mV (review case P3-1), takes INT up by 104 to
110 mV in the dark frame, so the dark output sits 0.57 to 0.60 V above VREF and the 800 fA frame
reaches 1.387 V at sf_hot, 0.16 V under the column's 1.55 V bend. ss_hot keeps 85 mV of swing
over the 0.5 V row.

Before RST held INT through the settle (review case RV-4), INT floated there and MIN charged it
(to 0.74 V during power-up); the same runs at commit dc6a333 gave a dark output of 0.65 V
(ss_hot) and 0.80 V (sf_hot), 1.606 V at 800 fA at sf_hot, 14 mV under the supply, with the gain
down to 5.47 and 1.06 % of bend, and 0.535 V of swing at ss_hot.

Mismatch
--------

From the same ``make standin`` run, 40 samples (seeds 1 to 40, the kit's mismatch on every device
of the cluster and the column) at tt, at 1.8 V and at 1.62 V:

=========================  ===============================  ===============================
figure                     1.8 V                            1.62 V
=========================  ===============================  ===============================
pd_bias_mv                 mean -1.51, 3 sigma -2.13/-0.88  mean -1.46, 3 sigma -2.09/-0.82
bus_hold_mv                mean -1.15, 3 sigma -1.77/-0.53  mean -1.13, 3 sigma -1.76/-0.50
inj_eff                    0.976 at worst (seed 25)         0.977 at worst
dds_nonlin_pct             0.29 at worst (seed 22)          0.30 at worst
dds_swing_v                0.669 at worst (seed 10)         0.671 at worst
dds_dark_mv                mean 10.17, sigma 0.58           mean 10.73, sigma 0.52
int_kick_mv                mean -6.41, sigma 0.060          mean -6.46, sigma 0.066
charge_ratio_f1            0.845 to 0.856                   0.860 to 0.871
pass                       40 of 40                         40 of 40 (yield_low_vdd 1.0)
=========================  ===============================  ===============================

The rows dark_spread and dark_spread_low_vdd allow a sigma of 2 mV. The reset kick repeats to
0.06 mV and the dark frame's rise of INT to 0.02 mV, so the spread is the column's and the
follower's share after the DDS, and the numerics of the transient (Run time, below, gives how far
each figure of the present deck lies from a reference run). The exponential fall of RST bounds the
time step where the column bench writes 50 steps (review case CR-3). The figures above are from
commit bfc60f4, whose frames dropped AZ at 50.2 us rather than 50 us.

Run time
--------

One run simulates seven 8.08 ms loop points and 41.5 ms of readout. CI runs about 330 of them in
``make standin`` on two cores within its hour, so one run has to take 10 s or less on one core at
every corner. At commit 63873b7 a run took 21.5 s (ss_hot) to 28.5 s (fs_cold).

Measurement
~~~~~~~~~~~

Each deck was written by ``tobpix.standin.deck()`` for the corner's own point, the same text that
``python -m tobpix.standin`` writes, and run in its own folder with the stand-in's ``.spiceinit``
as ``taskset -c 4 ngspice -b pixel.spice``, timed by ``/usr/bin/time`` (CPU seconds below). The
old deck is commit 63873b7's, the new one commit 427e39c's. This machine's speed drifted by up to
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
gave pd_bias -0.59 mV and -1.51 mV, against -1.50 mV with 1 us.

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

The 85 runs of the ``make standin`` run above took 407 s at six at once. The new deck was not run
as a whole ``make standin``. A run of ``python -m tobpix.standin --corner tt --samples 2 --jobs 3``
on commit 427e39c gave figures for all five of its runs (9.7 to 12.3 s each, three at once). At
ss_hot the mismatch samples 1 and 2 give no figures on either deck, because OUT sits at 1.62 V in
every frame and the post finds no span. The old step control gives the same, and it stands open here.

Review cases on the frame
-------------------------

* DR-8, power-up: from every node at 0 V with a dark first frame, BUS sits 1.15 mV (tt) and
  0.29 mV (ff_cold) under VNW just before the reset that starts the first integration, within
  the 30 mV asked, and at most 1.72 mV under it at any corner or sample.
* DR-4: the reset kick is -6.3 to -6.6 mV at the corners (10 mV allowed), and the leak into the
  held INT changes by -1.9 fA (ss_hot) and -5.4 fA (sf_hot) from 0.25 V to 0.55 V (20 fA
  allowed). The net dark current into INT at the hot corners is +0.95 to +1.04 pA: the junctions
  on INT balance as INT-1 asks, and what remains is the photodiode's own current at the loop's
  balance (P3-1).
* DR-9: frame 1 receives 0.83 to 0.85 of 200 fA's charge at 27 C and below and 0.95 to 0.96 at
  85 C, against the 0.99 asked: missed. Frames 2 to 4 rise by equal steps (32.1 mV at tt), so
  each lit frame comes up about 0.2 fC (1200 electrons at tt) short of the line through the dark
  frame while the transfer over 200 to 800 fA stays within 0.3 % of its line. Three frames were
  run: INT floating through the settle gave 0.90 to 0.92 at 27 C and below; RST held through the
  settle (this frame) 0.83 to 0.85; and this frame with RST's fall slowed to a 10 us and a 100 us
  exponential 0.85 and 0.86 (tt, readout only, outside CI). A run that wrote BUS, G and INT
  around the release (tt, frame 1, outside CI) shows the mechanism: RST's fall pulls BUS down by
  0.67 mV through their coupling (0.035 fF of extracted wiring), the loop answers by raising G by
  0.18 V, which turns MIN off, and G comes back over about 2 ms only as fast as the photocurrent
  recharges what G's fall takes out of BUS through the G-BUS capacitance (0.54 fF of wiring and
  MIN's gate): about 1 fF times 0.18 V, the 0.2 fC. In the dark frame G stays up (1.158 V to
  1.152 V over the window), so no charge is lost there. The mend is in the cluster, a falling edge
  that pulls BUS up as RST's pulls it down, or less coupling from RST to BUS; it is not made here.
* DR-7: dds_swing is 0.585 V at ss_hot and 0.773 V at ff_cold; both hold 0.5 V.
* B2-1: the dark-frame spread is 0.58 mV (1.8 V) and 0.52 mV (1.62 V) over 40 samples, against
  2 mV.

Crossings
---------

The same deck and netlists (commit bfc60f4), one run each outside CI with the stand-in
photodiode:

=============================  =========  ======  ======  ======  ========  ====
condition                      pd_bias    swing   nonlin  dark    OUT top   pass
                               (mV)       (V)     (%)     (mV)    (V)
=============================  =========  ======  ======  ======  ========  ====
ss, -40 C, 1.62 V              -0.18      0.674   0.11    11.9    0.836     1
sf, -40 C, 1.62 V              +0.22      0.675   0.09    11.1    0.836     1
ff, -40 C, 1.98 V, R, C high   -0.53      0.591   0.11    8.8     0.750     1
ss, 85 C, 1.62 V, R, C low     -2.58      0.484   33.3    986     1.620     0
ff, 85 C, 1.62 V               -3.04      0.376   45.8    1094    1.620     0
fs, 85 C, 1.62 V               -3.58      0.145   66.7    1325    1.620     0
=============================  =========  ======  ======  ======  ========  ====

M1 keeps 154 mV of Vds at sf, -40 C, 1.62 V, 4 mV over the 150 mV of row m1_vds.

At 85 C and 1.62 V with fast transistors, fs, or slow transistors with low capacitance, the dark
current reaches 1.3 to 1.8 pA with INT held and the lit frames drive OUT into the supply, so
dds_swing and dds_nonlin miss. These crossings are listed in ``signoff/pending`` (row
tobpix:crossings:sky130). Lowering the gain does not mend them without taking ss_hot's swing
under 0.5 V; the mend is a balance nearer VNW at 85 C, which cuts the dark current by about
0.45 pA a millivolt (P3-1).
