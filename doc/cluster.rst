tobpix_cluster4
===============

The cluster holds four pixels stacked along the column and the half of the zero-biased buffer
that sits with them. Each pixel is a P+/N-well photodiode (PDk) behind a pfet select switch
(MRIk) on the shared bus BUS. The gain stage compares BUS with VCOM and drives G, the gate of
the common-gate pfet MIN, which passes the selected photocurrent from BUS onto the integration
node INT. INT is reset to the rail VRST by MRST and drives the follower MP1, whose row-select
switch MRSEL joins it to the column line COL. Each deselected anode is held at VNW by its clamp
MCLk, a pfet whose gate SELkB is the complement of SELk.

The gain stage is half a differential pair with cascodes: M1 and its cascode M1C, and the
cascoded load ML and MLC from VDDPIX. The other half (four copies of M2 with their diode load, and
the tail) sits in the column, so the cluster's ports TAIL, PBIAS, PCAS and NCAS run the length of
the column. M1's gate (AZG) is coupled to BUS through C_AZ.

The offset of the stage is stored on the load, not on M1's gate. While AZ is asserted, SAZ holds
AZG at VCOM, which is also the gate of the column's M2, and the switch pair SAZG and SAZN joins
G to PBIAS, the gate line of the load. The load is then diode-connected through its cascode and settles at exactly M1's
current, and MPRE holds BUS at VNW, so C_AZ stores VNW - VCOM. The column holds PBIAS on about
2 pF returned to its own diode node PBD (``doc/column.rst``). Once AZ falls, the loop balances when
M1 again carries the stored load current, which is with AZG back at VCOM and BUS back at VNW.

What this buys is the hold at 85 C. The junctions on AZG (SAZ's drain, in a VCOM well) see only
the few tens of microvolts that the loop moves AZG by, where the earlier T-switch left them at
the pair's whole offset (sigma about 2.75 mV), and their leak moved the balance by millivolts from
sample to sample (review cases R2-2, RV-1, R3-1). The offset now sits on PBIAS, whose leak does
not scale with it: the p+ diffusion of SAZG leaks into PBIAS from the VNW well, and the n+
diffusion of SAZN, of the same size, draws about as much back out. A millivolt of PBIAS moves the
balance by about 1.3 mV (gm of ML over gm of M1), so PBIAS must hold within a few tenths of a
millivolt over the 8 ms of settle and integration, which the 2 pF does.

The release of SAZ leaves charge on AZG, and because the loop restores AZG, BUS settles below VNW
by that charge over C_AZ. This is the balance of the hot corners, and it must be below VNW, because
a selected photodiode biased forward at 85 C draws more than the photocurrent and MIN then turns
off. C_AZ is two plates of about 100 fF each, so the kick and the dark current it costs are half
of what one plate gave, and the loop gain, which a capacitance from G to AZG caps at C_AZ over that
capacitance, is twice as large. For the same reason G's rail runs right of the logic rails, far
from AZG's stubs (0.05 fF from G to AZG in the extraction, 0.16 fF before).

Levels
------

VCOM sits 0.35 V below VNW. With both half-pair gates at one level, M1 and its cascode would
have only Vgs(M2) - Vsg(MIN) between G and TAIL, which went negative at ff_cold (review case
B2-4). With VCOM at 0.85 V, TAIL sits 0.20 to 0.35 V over the corners, and M1 keeps 155 mV or
more of Vds at every corner (below).

=========  ======  ====================================================================
level      value   why
=========  ======  ====================================================================
VNW        1.2 V   pixel well and photodiode cathodes, the level BUS is held at
VCOM       0.85 V  gate of the column's M2, level of AZG during auto-zero, well of SAZ
VRST       0.25 V  reset level of INT, bottom of the INT range
INT range  0.25 V  to 0.55 V in the loop bench
=========  ======  ====================================================================

Ports
-----

=========================  ==============  =====================================================
port                       kind            meaning
=========================  ==============  =====================================================
VDDPIX, VSS                supply          cluster supply, ground and substrate
VNW                        reference       pixel N-well and photodiode cathodes
VCOM                       reference       gain-stage reference, AZG's level during auto-zero, well of SAZ
VRST                       reference       reset level of INT
TAIL                       bias            common source node of M1 and the column's M2
PBIAS                      held bias       load gate, held in the column; joined to G during auto-zero
PCAS, NCAS                 bias            load cascode gate and M1 cascode gate, from the column
SEL1 to SEL4               logic, low      pixel select
SEL1B to SEL4B             logic, high     complements of SEL1 to SEL4, made by one inverter a pixel in the slice
PREB                       logic, low      bus precharge; its rising edge must be slow (20 us)
AZ                         logic, high     auto-zero
RST                        logic, high     reset of INT
RSEL                       logic, low      row select
COL                        analog out      column line, biased by the column's current source
PD1 to PD4, BUS, INT       test access     photodiode anodes, bus, integration node
=========================  ==============  =====================================================

Logic levels swing from VSS to VDDPIX. AZB, the complement of AZ for both switches, is made by a
minimum inverter in the cluster. PREB drives MPRE's gate with no inverter between, because the
edge at MPRE's gate must stay slow: an inverter squared the edge up, MPRE then let go of BUS
within a microsecond, and the release kicked BUS by tens of millivolts, which the loop overshot
into the state with MIN off. Below 85 C nothing lifts BUS out of that state in the dark.

Devices
-------

The sizes are written once, in ``SIZES`` of ``tobpix/blocks/cluster4.py``, and both the
netlist and the layout are drawn from them.

==============  =========================  =============  =========================================
device          kind                       W / L (um)     nets (d g s b, or anode cathode, top bottom)
==============  =========================  =============  =========================================
PD1 to PD4      diode_pd2nw_05v5           28.81 um2      PDk VNW
MRI1 to MRI4    pfet_01v8                  0.42 / 1       BUS SELk PDk VNW
MCL1 to MCL4    pfet_01v8                  0.42 / 0.5     PDk SELkB VNW VNW
MPRE            pfet_01v8                  0.42 / 0.5     BUS PREB VNW VNW
MIN             pfet_01v8                  0.42 / 1       INT G BUS VNW
M1              nfet_01v8                  2 / 2          N1 AZG TAIL VSS
M1C             nfet_01v8                  2 / 1          G NCAS N1 VSS
ML              pfet_01v8                  2 / 4          N2 PBIAS VDDPIX VDDPIX
MLC             pfet_01v8                  2 / 2          G PCAS N2 VDDPIX
CAZ1, CAZ2      cap_mim_m3_1               9 x 5.6 each   AZG BUS (about 200 fF together)
SAZ             pfet_01v8                  0.42 / 0.15    AZG AZB VCOM VCOM
SAZG            pfet_01v8                  0.42 / 0.5     PBIAS AZB G VNW
SAZN            nfet_01v8                  0.42 / 0.15    PBIAS AZ G VSS
MRST            nfet_01v8                  0.42 / 1       INT RST VRST VSS
CINT            cap_mim_m3_1               4 x 4          INT VSS (32 fF)
MP1             pfet_01v8                  4 / 0.5        VSS INT SF SF (two fingers)
MRSEL           pfet_01v8                  1 / 0.15       COL RSEL SF SF
MIAZN, MIAZP    nfet_01v8, pfet_01v8       0.42 / 0.15    AZ to AZB
==============  =========================  =============  =========================================

SAZ and SAZN are of minimum size, and no dummy takes back their charge. With a dummy, a slow
AZ edge lets the switch's channel charge leave to VCOM while the dummy still draws its whole
charge from AZG, so the balance moves above VNW, which at 85 C loses the photocurrent. Without
one, every edge rate leaves BUS below VNW (review cases TS-1, HB-1). G joins PBIAS through a
complementary pair, because PBIAS falls to 0.49 V at slow pfet, -40 C and 1.62 V, where SAZG
alone, gate at 0 V and well at VNW, no longer conducted: G fell to 0.23 V during auto-zero and
the loop then balanced 32 to 42 mV below VNW in every frame (ss and sf at -40 C and 1.62 V,
outside CI). The pair's two drain junctions on PBIAS also balance each other at 85 C: a separate
n+ junction of 1.25 times the p+ area, in the column, held PBIAS within 0.2 mV over the window,
and SAZN's drain within 0.1 mV. SAZG sits in the VNW strip, SAZN in the band of the AZ inverter's
nfet. SAZG is 0.5 um long: at 0.15 um its channel, with the gate at VDDPIX and G up to 1.1 V,
leaked from G into PBIAS at fast pfet and 85 C, more as G rose with less light, and inj_eff fell
to 0.922 at fs, 85 C and 1.62 V (review case HR-2); at 0.5 um it is 0.980 there. G stays between
0.67 V and 1.10 V in every run, below VNW, so SAZG's junctions are never forward biased.
``doc/az_hold.rst`` gives the hold figures of the auto-zero path.

INT carries two junctions besides C_INT and MP1's gate: MIN's drain (p+ in the VNW well,
current into INT) and MRST's drain (n+ in the substrate, current out of INT). Both are of
minimum width, so they nearly cancel. A DC run of those devices, INT held and MIN off, gives a
net current into INT of -8.5 fA (ss_hot), -11.9 fA (sf_hot) and -5.9 fA (ff, 85 C, 1.62 V) at
0.25 V, and -10 to -16 fA at 0.55 V; with the half-size reset dummy of the first sizing it was
-416 fA (review case INT-1). Without the dummy the reset release kicks INT by -7 to -7.8 mV over
the corners (RST falling in 1 us, schematic), within the 10 mV the plan allows (review case
DR-4).

The photodiode is a 5.5 um square with its corners cut at 135 degrees, 0.8 um along each edge.
The kit's Magic rules allow only right angles on diffusion (x.2), so each cut is drawn as a
staircase of 0.1 um steps along the 45-degree line. The drawn area is
5.5 x 5.5 - 2 (0.8 x 0.8 + 0.8 x 0.1) = 28.81 um2. A staircase is Manhattan, so the extracted
junction edge stays 22 um, the same as the square's. ``tests/test_photodiode.py`` holds the
schematic's diode to a hand calculation of its current at -30 mV (6.69 fA at 27 C, 10.34 pA at
85 C) and of its capacitance (23.2 fF and 24.7 fF at -30 mV), and shows that a wrong parameter
name (``pj`` for ``perim``) moves the current by 12 to 20 times (review cases DR-1, NL-1).

Floorplan
---------

The photodiodes sit on the left in one N-well strip (VNW), one every pixel pitch along the
column. No metal is drawn over them, and only the local interconnect of the anode contact
reaches in. Each select switch sits just above its photodiode. MPRE, MIN and SAZG use the spare
room of the first, third and fourth slots, and every slot has its own N-well tap.

Right of the strip runs a channel of vertical met2 rails, which carries the column lines through
the full height so that clusters abut along the column. The other transistors sit under the
right half of the channel in bands, in wells alternating with bare substrate. Every terminal has
a met1 pad and a met1 stub to its rail, and the generator refuses to draw two stubs of different
nets that come within the met1 spacing.

The cluster's femtoampere nodes are BUS, AZG, G and INT, and the floorplan keeps the logic
lines off them. The rails of BUS, AZG and INT have DC rails on both sides, and C_AZ's plates have
a VSS met3 line between them and the row lines on each side. G's rail takes an edge track past
the plates, right of the logic rails and of COL, with TAIL outermost so that G stays clear of the
next cluster's photodiodes (review case AC-1). G is the node that moves most slowly in the dark:
after auto-zero MIN's current can only fall as fast as it carries the charge that G's own move
pushes into BUS, so G climbs logarithmically through the whole dark frame, and every capacitance
from G to BUS, INT or AZG turns that climb into charge on INT (review case DF-1). Under the plates
G's rail had 1.0 fF to BUS. M1C's and SAZN's drains now sit in the gap between the plates, and
MIN's G stub leaves its pad 1 um higher over a met2 jog, away from MIN's INT stub. A capacitance
from G to AZG also feeds the stage's output back to its floating input and caps the loop gain at
C_AZ over that capacitance.

RST's line sits in the fourth slot, away from both plates of C_AZ, and there above SEL4B, so that
a quiet line lies between it and MRI4's BUS stub: as the second line of the slot it had 0.010 fF
to BUS, and each fall of RST kicked G up by 48 mV (review cases LA-3, DF-2). In ``signoff
extract`` of commit 8f07a82 G has 0.213 fF to BUS, 0.153 fF to INT and 0.052 fF to AZG (1.0 fF,
0.29 fF and 0.05 fF before this work), RST has 0.002 fF to BUS, and INT has 0.137 fF to BUS and
0.052 fF to AZG. ``python -m tobpix.checks.coupling`` lists every coupling of a logic line to the
four nodes (Coupling budget, below).

Each pixel's clamp sits above its select switch, with its gate on the slot's clamp line, a third
row line that raised every slot by 0.9 um. Its anode end joins the switch's anode pad in met1,
and its VNW end takes a stub at the height of MPRE's VNW stub, beside an N-well tap of its own.

The row signals run across the block on met3, three lines in each gap between photodiodes, so
they tile across columns. C_AZ and C_INT sit over the channel between row-line pairs, because
the kit wants 1.34 um from a MiM plate to any other met3.

Clusters abut on all four sides. The column rails run from edge to edge, the row lines and a
VSS strap along the bottom edge run from side to side, and every well keeps half the N-well
spacing from the edges of the boundary. ``tobpix_cluster4_array2x2`` places four clusters at
that pitch, two along the column and two across, and goes through DRC, LVS and extraction in
signoff beside the cluster.

Figures
-------

The layout figures come from ``make`` and from ``signoff run signoff/tobpix_sky130.toml`` on
the commit that last changed this file (DRC, LVS, extraction and the three layout faults pass).

===================================  ==========================================
figure                               value
===================================  ==========================================
block                                17.06 um x 48.96 um
pixel pitch                          17.06 um across the column, 12.24 um along it
photodiode area                      4 x 28.81 um2
fill factor                          13.8 % (photodiode area over the cluster's boundary)
stretch rows pitch_x and pitch_y     missed: 17.06 um against 10 um, 48.96 um against 40 um
===================================  ==========================================

Across the column C_AZ alone takes 9.3 um of met3 beside the strip, so the pitch cannot come
near 10 um with this capacitor in one piece.

Loop figures
------------

The loop part of the pixel bench (``doc/readout_bench.rst``) was run on the extracted cluster
with the photodiode's series resistance set to zero at run time, because the kit model as
supplied does not converge (review case DR-2). The five corners come from a ``python -m
tobpix.standin`` run of commit 8f07a82 (``doc/slice.rst``); the six crossings below them were run
once on the same commit outside CI. BUS - VNW is read at the end of the window for dark (d0),
200 fA (l0) and 800 fA (h0) with INT at 0.25 V; the points at 0.55 V differ by under 0.01 mV. The
loop's input conductance is 600 fA over the BUS shift from 200 fA to 800 fA, and the loop gain is
that over MIN's transconductance at 500 fA, I / (1.35 kT/q). At 85 C a hundredth of a millivolt is
two digits of the table, so the gain there is good to about 30 %. The supply column includes the
slice's four select inverters, which the bench draws from VDDPIX.

=================  =====================  =======  =======  ======  ======  ====  ===========  ======
condition          BUS - VNW (mV)         inj_eff  settle   charge  M1 Vds  loop  dark         supply
                   d0 / l0 / h0                    reading  ratio   (mV)    gain  I(INT) (fA)  (nA)
=================  =====================  =======  =======  ======  ======  ====  ===========  ======
tt                 -1.02 / -0.95 / -0.93  0.990    0.940    0.979   193     1900  2.24         57.4
ss_hot             -0.89 / -0.88 / -0.87  0.983    0.984    0.983   231     4200  456          58.4
ff_cold            -1.11 / -1.04 / -1.02  0.991    0.952    0.983   155     1400  1.7          55.9
sf_hot             -0.98 / -0.97 / -0.96  0.982    0.983    0.982   209     3800  504          58.9
fs_cold            -1.02 / -0.95 / -0.93  0.991    0.952    0.982   171     1700  1.81         55.0
ss, -40 C, 1.62 V  -1.03 / -0.96 / -0.94  0.991    0.950    0.982   166     1500  1.75         56.3
sf, -40 C, 1.62 V  -0.96 / -0.89 / -0.86  0.991    0.952    0.983   149     1400  1.72         57.2
ff, 85 C, 1.62 V   -0.90 / -0.89 / -0.88  0.980    0.982    0.981   207     3800  461          66.6
fs, 85 C, 1.62 V   -0.95 / -0.95 / -0.93  0.983    0.984    0.983   228     4200  491          71.9
tt, 85 C, 1.62 V   -0.95 / -0.94 / -0.93  0.982    0.983    0.983   218     4200  488          59.6
ss, 85 C, 1.62 V,  -1.13 / -1.13 / -1.11  0.983    0.984    0.984   231     3800  584          58.4
R, C low
=================  =====================  =======  =======  ======  ======  ====  ===========  ======

With the anode clamps the three deselected pixels, lit at 800 fA, sit at VNW, so they move the
current into INT by 0.014 % of 200 fA or less at every corner (review case DR-3). M1 keeps 149 mV
of Vds at sf, -40 C, 1.62 V, 1 mV under the 150 mV target that our row m1_vds holds at the five
corners.

The balance sits 0.86 to 1.13 mV under VNW everywhere, about 0.1 mV further than before the
clamps and the new wiring of G, and at 85 C it costs 0.46 to 0.58 pA of dark current. The loop
gain of 3800 to 4200 there keeps the efficiency at 0.98. Below 85 C a dark point is not settled by
the end of the settle: G creeps up towards the rail through the whole frame, and its charge
reaches INT through MIN's gate capacitance and G's wiring to BUS and INT as a tail of a few
femtoamperes (review case DF-1). That is why the settle reading of the efficiency sits near 0.94 to
0.95 at 27 C and below (0.83 to 0.86 with G's rail under C_AZ's plates), and why the charge ratio
over the window, 0.979 to 0.984, still misses the 0.99 that review case DR-9 asks.

Over 40 mismatch samples at every corner (``doc/slice.rst``, Mismatch) the balance has a sigma of
12 to 23 uV, and every sample holds every per-sample row. Before the load auto-zero the same 40
samples spread the balance with a sigma of 6.4 mV (ss_hot) and 7.0 mV (sf_hot), and 17 and 19 of
them fell under 0.95 efficiency (review cases R2-2, RV-1, R3-1). The design target of row
pd_bias_hot (stretch, within 0.5 mV at the hot corners) is missed at -0.77 mV (ss_hot) and
-0.87 mV (sf_hot).

Coupling budget
---------------

Every logic edge pushes charge through the wiring capacitance into the cluster's quiet nodes, and
each coupling is judged by the phase of the frame in which its edge falls. A window row is an edge
of RST, whose fall at 1591 us starts integration, so its charge on BUS, AZG or G must stay under
1 % of what 200 fA gives over the 6.5 ms window (13 aC), and on INT under 10 % (130 aC) because the
DDS subtracts the same kick at both resets (review case DR-4). The edges of AZ, AZB and PREB come
before the settle, and the loop passes a kick that lifts the island through MIN into INT at once,
which RST holds, while a kick that pulls it down (the fall of AZ) must be refilled within the
1.5 ms settle by as little as 20 fA (30 aC). The select lines, their complements and RSEL switch
at the frame start, while auto-zero re-zeroes every node, so their rows carry no budget.

The table was written by ``python -m tobpix.checks.coupling`` (``make coupling``) on the
extraction of commit 8f07a82. C is the sum of the extracted wiring capacitances between the two
nets, and the charge is C times a 1.8 V swing.

=====  ====  ======  ====================  ===========  ===========  =========
line   node  C (aF)  charge per edge (aC)  phase        budget (aC)  verdict
=====  ====  ======  ====================  ===========  ===========  =========
RST    BUS   2.0     3.7                   window       13           within
RST    AZG   2.5     4.5                   window       13           within
RST    G     138.1   248.6                 window       13           over
RST    INT   60.9    109.6                 window       130          within
AZ     BUS   365.5   657.9                 settle       30           over
AZ     AZG   16.2    29.2                  settle       30           within
AZ     G     263.5   474.3                 settle       30           over
AZ     INT   43.6    78.4                  settle       30           over
AZB    BUS   492.9   887.3                 settle       no limit     within
AZB    AZG   54.9    98.9                  settle       no limit     within
AZB    G     100.1   180.1                 settle       no limit     within
AZB    INT   6.9     12.4                  settle       no limit     within
PREB   BUS   107.7   193.9                 settle       no limit     within
PREB   AZG   7.8     14.1                  settle       no limit     within
SEL1   BUS   92.2    165.9                 frame start  none         re-zeroed
SEL1   AZG   4.0     7.3                   frame start  none         re-zeroed
SEL2   BUS   63.5    114.3                 frame start  none         re-zeroed
SEL2   AZG   37.6    67.7                  frame start  none         re-zeroed
SEL2   G     59.7    107.4                 frame start  none         re-zeroed
SEL3   BUS   78.5    141.2                 frame start  none         re-zeroed
SEL3   AZG   10.8    19.5                  frame start  none         re-zeroed
SEL3   G     52.6    94.7                  frame start  none         re-zeroed
SEL3   INT   51.4    92.5                  frame start  none         re-zeroed
SEL4   BUS   62.3    112.2                 frame start  none         re-zeroed
SEL4   G     40.1    72.1                  frame start  none         re-zeroed
SEL4   INT   20.9    37.6                  frame start  none         re-zeroed
SEL1B  BUS   22.9    41.3                  frame start  none         re-zeroed
SEL1B  AZG   10.5    18.9                  frame start  none         re-zeroed
SEL1B  G     7.8     14.0                  frame start  none         re-zeroed
SEL2B  BUS   21.8    39.2                  frame start  none         re-zeroed
SEL2B  AZG   36.5    65.6                  frame start  none         re-zeroed
SEL2B  G     35.0    63.0                  frame start  none         re-zeroed
SEL3B  BUS   25.3    45.6                  frame start  none         re-zeroed
SEL3B  AZG   3.7     6.6                   frame start  none         re-zeroed
SEL3B  G     135.5   243.9                 frame start  none         re-zeroed
SEL3B  INT   47.5    85.5                  frame start  none         re-zeroed
SEL4B  BUS   8.8     15.9                  frame start  none         re-zeroed
SEL4B  G     60.8    109.4                 frame start  none         re-zeroed
SEL4B  INT   1.7     3.1                   frame start  none         re-zeroed
RSEL   BUS   420.7   757.3                 frame start  none         re-zeroed
RSEL   AZG   43.4    78.2                  frame start  none         re-zeroed
RSEL   G     174.8   314.6                 frame start  none         re-zeroed
RSEL   INT   13.2    23.8                  frame start  none         re-zeroed
=====  ====  ======  ====================  ===========  ===========  =========

Four couplings miss their budget: RST to G (248.6 aC against 13 aC), AZ to BUS (657.9 aC against
30 aC), AZ to G (474.3 aC against 30 aC) and AZ to INT (78.4 aC against 30 aC). RST to BUS, which
missed at 18.7 aC while RST's line ran next to MRI4's BUS stub, is 3.7 aC (review case DF-2). The
budget of G is a bound, not a measured cost: taking every RST capacitance to G out of the extracted
netlist moved charge_ratio_f1 at tt by 0.0001 (one run of each outside CI, on this layout before
TAIL took the outermost track), because the gain
stage drives G and restores it within microseconds. RST still holds INT at VRST when AZ falls, so
the charge of the AZ to INT row is taken up by MRST rather than by the photocurrent, and the AZ
edges to BUS and G fall 1.5 ms before the window, where the loop carries them through MIN into the
held INT.
