tobpix_cluster4
===============

The cluster holds four pixels stacked along the column and the half of the zero-biased buffer
that sits with them. Each pixel is a P+/N-well photodiode (PDk) behind a pfet select switch
(MRIk) on the shared bus BUS. The gain stage compares BUS with VCOM and drives G, the gate of
the common-gate pfet MIN, which passes the selected photocurrent from BUS onto the integration
node INT. INT is reset to the rail VRST by MRST and drives the follower MP1, whose row-select
switch MRSEL joins it to the column line COL.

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
a VSS met3 line between them and the row lines on each side. G's rail runs at the right of the
channel, past the logic rails, with TAIL between it and the nearest logic rail: a capacitance
from G to AZG feeds the stage's output back to its floating input and caps the loop gain at
C_AZ over that capacitance, which with G's rail beside PBIAS was 0.16 to 0.20 fF. RST's second
row line sits in the fourth slot, away from both plates of C_AZ: in the second slot, under
the plate of CAZ2, it gave 0.35 to 0.49 fF from RST to BUS, and each fall of RST then kicked G
up by 0.66 V and cost frame 1 most of its charge (tt, outside CI). In ``signoff extract`` of the
present layout (commit 158ee89) the largest wire capacitance from a logic net to BUS, AZG, G or
INT is 0.55 fF (AZB to BUS, which moves only while MPRE holds BUS), RSEL to BUS is 0.35 fF, AZG's
sum over the logic nets is 0.19 fF, RST to G and to INT are 0.09 fF and 0.07 fF, and AZG-G,
INT-G and BUS-G are 0.05 fF, 0.29 fF and 0.97 fF. PREB to PBIAS is 0.30 fF, which moves PBIAS
by 0.24 mV at PREB's rise on the 2 pF of the column.

The row signals run across the block on met3, two lines in each gap between photodiodes, so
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
block                                16.14 um x 45.36 um
pixel pitch                          16.14 um across the column, 11.34 um along it
photodiode area                      4 x 28.81 um2
fill factor                          15.7 % (photodiode area over the cluster's boundary)
stretch rows pitch_x and pitch_y     missed: 16.14 um against 10 um, 45.36 um against 40 um
===================================  ==========================================

Across the column C_AZ alone takes 9.3 um of met3 beside the strip, so the pitch cannot come
near 10 um with this capacitor in one piece.

Loop figures
------------

The loop part of the pixel bench (``doc/readout_bench.rst``) was run on the extracted cluster
with the photodiode's series resistance set to zero at run time, because the kit model as
supplied does not converge (review case DR-2). The five corners come from the ``make standin``
run of commit 2ce8906 (``doc/slice.rst``); the six crossings below them were run once outside CI
on the present deck and netlists (commit e84b319). BUS - VNW is read at the end of the window for
dark (d0), 200 fA (l0) and 800 fA (h0) with INT at 0.25 V; the points at 0.55 V differ by under
0.01 mV. The loop's input conductance is 600 fA over the BUS shift from 200 fA to 800 fA, and the
loop gain is that over MIN's transconductance at 500 fA, I / (1.35 kT/q). At 85 C a hundredth of a
millivolt is two digits of the table, so the gain there is good to about 30 %.

=================  =====================  =======  =======  ======  ======  ====  ===========  ======
condition          BUS - VNW (mV)         inj_eff  settle   charge  M1 Vds  loop  dark         supply
                   d0 / l0 / h0                    reading  ratio   (mV)    gain  I(INT) (fA)  (nA)
=================  =====================  =======  =======  ======  ======  ====  ===========  ======
tt                 -0.86 / -0.80 / -0.78  0.971    0.828    0.939   193     1900  6.3          57.4
ss_hot             -0.76 / -0.75 / -0.73  0.980    0.982    0.981   231     3800  381          58.3
ff_cold            -0.92 / -0.87 / -0.84  0.976    0.861    0.950   155     1400  4.7          55.9
sf_hot             -0.84 / -0.84 / -0.82  0.979    0.981    0.980   209     3600  428          58.9
fs_cold            -0.84 / -0.79 / -0.77  0.976    0.860    0.951   171     1700  4.8          55.1
ss, -40 C, 1.62 V  -0.90 / -0.85 / -0.83  0.976    0.861    0.950   166     1550  4.9          56.3
sf, -40 C, 1.62 V  -0.83 / -0.77 / -0.75  0.976    0.864    0.951   149     1400  4.8          57.2
ff, 85 C, 1.62 V   -0.75 / -0.74 / -0.72  0.978    0.980    0.979   207     3300  377          58.6
fs, 85 C, 1.62 V   -0.81 / -0.80 / -0.79  0.980    0.982    0.980   228     3600  408          58.0
tt, 85 C, 1.62 V   -0.80 / -0.79 / -0.78  0.979    0.981    0.980   218     3600  405          58.4
ss, 85 C, 1.62 V,  -0.97 / -0.96 / -0.95  0.980    0.982    0.981   231     3600  493          58.3
R, C low
=================  =====================  =======  =======  ======  ======  ====  ===========  ======

Three deselected pixels lit at 800 fA move the current into INT by 0.13 % of 200 fA or less at
every corner (0.121 % at ff_cold, review case DR-3). M1 keeps 149 mV of Vds at sf, -40 C, 1.62 V, 1 mV under the
150 mV target that our row m1_vds holds at the five corners.

The balance sits 0.75 to 0.97 mV under VNW everywhere. At 85 C that costs 0.38 to 0.49 pA of dark
current, where the T-switch before cost 0.93 to 1.5 pA at -1.8 to -3.5 mV (review case P3-1), and
the loop gain of 3300 to 3800 there, up from 1500 to 2000, keeps the efficiency at 0.98 although
MIN carries less current. Below 85 C a dark point is not settled by the end of the settle: G
creeps up towards the rail through the whole frame, and its charge reaches INT through MIN's gate
capacitance and the BUS-G wiring as a tail of tens of femtoamperes at 1.58 ms. That is why the
settle reading of the efficiency sits near 0.83 to 0.86 at 27 C and below, and why the charge
ratio over the window, 0.94 to 0.98, misses the 0.99 that review case DR-9 asks.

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
extraction of commit f1eb6d1. C is the sum of the extracted wiring capacitances between the two
nets, and the charge is C times a 1.8 V swing.

=====  ====  ======  ====================  ===========  ===========  =========
line   node  C (aF)  charge per edge (aC)  phase        budget (aC)  verdict
=====  ====  ======  ====================  ===========  ===========  =========
RST    BUS   10.4    18.7                  window       13           over
RST    AZG   2.5     4.5                   window       13           within
RST    G     63.3    113.9                 window       13           over
RST    INT   61.8    111.2                 window       130          within
AZ     BUS   365.3   657.5                 settle       30           over
AZ     AZG   16.2    29.2                  settle       30           within
AZ     G     260.6   469.1                 settle       30           over
AZ     INT   43.6    78.4                  settle       30           over
AZB    BUS   492.6   886.6                 settle       no limit     within
AZB    AZG   54.9    98.9                  settle       no limit     within
AZB    G     103.1   185.6                 settle       no limit     within
AZB    INT   6.9     12.4                  settle       no limit     within
PREB   BUS   107.7   193.9                 settle       no limit     within
PREB   AZG   7.8     14.1                  settle       no limit     within
PREB   G     1.0     1.9                   settle       no limit     within
SEL1   BUS   92.2    165.9                 frame start  none         re-zeroed
SEL1   AZG   4.0     7.3                   frame start  none         re-zeroed
SEL2   BUS   63.5    114.3                 frame start  none         re-zeroed
SEL2   AZG   37.6    67.7                  frame start  none         re-zeroed
SEL2   G     56.3    101.4                 frame start  none         re-zeroed
SEL3   BUS   78.5    141.2                 frame start  none         re-zeroed
SEL3   AZG   10.8    19.5                  frame start  none         re-zeroed
SEL3   G     50.0    90.0                  frame start  none         re-zeroed
SEL3   INT   51.4    92.5                  frame start  none         re-zeroed
SEL4   BUS   62.3    112.2                 frame start  none         re-zeroed
SEL4   G     37.4    67.4                  frame start  none         re-zeroed
SEL4   INT   20.9    37.6                  frame start  none         re-zeroed
SEL1B  BUS   22.9    41.3                  frame start  none         re-zeroed
SEL1B  AZG   10.5    18.9                  frame start  none         re-zeroed
SEL1B  G     8.0     14.4                  frame start  none         re-zeroed
SEL2B  BUS   21.8    39.2                  frame start  none         re-zeroed
SEL2B  AZG   36.5    65.6                  frame start  none         re-zeroed
SEL2B  G     32.3    58.1                  frame start  none         re-zeroed
SEL3B  BUS   25.3    45.6                  frame start  none         re-zeroed
SEL3B  AZG   3.7     6.6                   frame start  none         re-zeroed
SEL3B  G     131.0   235.8                 frame start  none         re-zeroed
SEL3B  INT   47.5    85.5                  frame start  none         re-zeroed
SEL4B  G     105.7   190.3                 frame start  none         re-zeroed
RSEL   BUS   284.8   512.6                 frame start  none         re-zeroed
RSEL   AZG   43.4    78.2                  frame start  none         re-zeroed
RSEL   G     161.2   290.2                 frame start  none         re-zeroed
RSEL   INT   13.2    23.8                  frame start  none         re-zeroed
=====  ====  ======  ====================  ===========  ===========  =========

Five couplings miss their budget: RST to BUS (18.7 aC against 13 aC), RST to G (113.9 aC against
13 aC), AZ to BUS (657.5 aC against 30 aC), AZ to G (469.1 aC against 30 aC) and AZ to INT
(78.4 aC against 30 aC). Note that RST still holds INT at VRST when AZ falls, so the charge of the
AZ to INT row is taken up by MRST rather than by the photocurrent.
