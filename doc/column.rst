tobpix_column
=============

The column holds everything of the readout slice that a column of clusters shares: the
reference half of the gain stage and its tail, the bias mirrors from IREF, the column source on
COL with a park follower, the sample pair C_S and C_R with their switches and the crowbar, and
the DDS stage, a two-stage Miller OTA with C_F and the RSTF and XFER switches. It is described
once as a topology in ``tobpix/blocks/column.py`` (the OTA in ``tobpix/blocks/ota.py``), built
from the primitives of ``tobpix/primitives/cells.py``: a matched pair (OTA input), current
mirrors (bias, OTA load), switch rows and a MiM pair with a dummy frame. ``make`` writes its
schematic netlist, which holds the OTA as a subcircuit of its own, and its xschem symbol. The
column has no layout yet, so signoff only notes it and holds its rows to the schematic.

Gain-stage half and the load hold
---------------------------------

The reference half is four copies of the cluster's M1 and M1C with four copies of its cascoded
load as a diode on PBD. It takes 240 nA of the tail's 300 nA and M1 the other 60 nA (the NCAS
diode on TAIL takes 100 nA more), so TAIL moves by only a fifth of M1's gate and M1 works almost
as a common-source stage with a fixed load.

That load current is what auto-zero stores. While AZ is asserted the cluster joins G to PBIAS,
so its load gate settles where the load carries M1's current, and the column holds PBIAS on
CPB1 to CPB4 after AZ falls (``doc/cluster.rst``). The capacitors return to PBD rather than VSS.
PBD sits within the load mismatch of PBIAS and follows VDD through the diode, so PBIAS starts
near its level at power-up and settles in about 20 us of the first auto-zero, where a return to
VDD coupled it to the supply and it slewed down at M1's 60 nA for longer than the 50 us of
auto-zero, and the loop started the first frame stuck with MIN off at fs_cold. The cluster's
switch pair on PBIAS balances its own junction leakage at 85 C (``doc/cluster.rst``), so the
column adds nothing to PBIAS but the capacitors. In an array every cluster's pair hangs on the
line, and their leaks balance pair by pair.

Signal path
-----------

COL carries INT plus the follower's source-gate voltage. SHS puts COL on C_S at the end of
integration, the pixel is reset, and SHR puts COL on C_R. The transfer then gives

    OUT = VREF + (C / (2 C_F)) (V_s - V_r)

with C = C_S = C_R = 11 units and C_F = 1 unit of a 4 x 4 um MiM, so the gain is 5.5. OUT rises
from VREF with light.

==========  ===================================================================================
phase       switch state
==========  ===================================================================================
sample      RSTF closed: OTA at unity gain, X = OUT = VREF + Vos. XFER open: C_F's far plate F
            on VREF, so C_F holds Vos. SHS, then SHR, close in turn onto COL.
transfer    RSTF opens (X floats), 1 us later XFER joins F to OUT, 9 us later CB joins the top
            plates TS and TR. OUT is read 45 us after CB.
==========  ===================================================================================

C_S sits between TS and X, C_R between TR and VREF, both with the bottom plate on the quiet side.
Charge on the top plates, with X back at VREF + Vos once the loop closes through C_F, gives
V_T = (V_s + V_r) / 2 at the joined top plates. Charge on X (C_S's bottom plate and C_F) was
C (VREF + Vos - V_s) + C_F Vos when RSTF opened and is C (VREF + Vos - V_T) + C_F (VREF + Vos - OUT)
after the transfer, so

    C (V_T - V_s) = C_F (VREF - OUT),   OUT = VREF + (C / C_F) (V_s - V_T) = VREF + (C / (2 C_F)) (V_s - V_r).

Vos drops out because C_F stored it with its far plate on VREF, and C_R, referred to VREF rather
than to X, needs no copy of it. What cancels, and why:

=============================  =============================================================
error                          how it leaves OUT
=============================  =============================================================
follower Vsg and its spread    in V_s and V_r alike
SHS and SHR charge and clock   equal switches at equal levels, so equal charge on C_S and C_R
OTA offset                     stored on C_F, leaves a residue of Vos / A
RSTF opening                   a fixed charge on X, OUT 10 to 15 mV above VREF in the dark
=============================  =============================================================

The plan's sequence put C_R's bottom plate on X during sampling and moved it to VREF for the
transfer. With C_F reset at both plates on X, that leaves OUT = VREF + Vos + (C / 2 C_F)(V_s - V_r + Vos),
the offset amplified by 1 + G as in review case DR-5, which is why C_F stores the offset here.

Follower state and COL
----------------------

RSEL is held low from before the reset release that starts integration until after SHR. The
follower is then in the same state at that release and at both samples, so its select step never
reaches V_s - V_r (review case B2-1). The frame of the slice follows this rule. While no row is
selected, the park follower (MPK, gate on VRST, in a well of its own) is joined to COL by MPKS on
RSEL's complement, so COL sits where a dark pixel puts it and the column source stays out of
triode. COL never goes to the rail, and the column settles from a dark pixel's level at each
select. MPKS sits in a well on COL: in the park follower's well its COL-side junction was
forward biased whenever a selected row held COL high, which bent COL against INT at 85 C
(review case CL-2).

The two resets of a frame must be equal pulses. In the column bench a reset held for 2 ms
before the integration start kicked INT 2.5 mV less than the 11 us pulse before SHR (tt), and
the difference reached OUT as 13.6 mV. With both pulses 11 us long and a 1 us fall the dark
output is VREF + 12 mV at tt, the pedestal of RSTF alone (review case CL-5).

Ports
-----

=======================  ==============  ==========================================================
port                     kind            meaning
=======================  ==============  ==========================================================
VDD, VSS                 supply          column supply, ground
VCOM                     reference       gate of the reference half M2
VRST                     reference       reset level of INT, gate of the park follower
VREF                     reference       OTA input, C_R's bottom plate, dark output level
IREF                     bias            100 nA into the NMOS mirror
TAIL, PBIAS, PCAS, NCAS  bias            lines to the cluster: tail node, held load gate, cascode gates
RSEL                     logic, low      a row of this column is selected
SHS, SHR                 logic, high     sample signal, sample reset
CB                       logic, high     crowbar
RSTF                     logic, high     DDS reset (OTA at unity gain)
XFER                     logic, high     DDS transfer (C_F to OUT)
COL                      analog          column line
OUT                      analog out      DDS output
=======================  ==============  ==========================================================

The complements RSELB, SHSB, SHRB, CBB and XFERB are made by minimum inverters in the column.

Devices
-------

=====================  ============  ============  ==================================================
device                 kind          W / L (um)    role
=====================  ============  ============  ==================================================
MN (mirror, 9 units)   nfet_01v8     2 / 4         IREF diode, TAIL (4 units), NCAS and PCAS chains, PB
MP (mirror, 7 units)   pfet_01v8     2 / 2         PB diode (2 units), column source on COL (5 units)
MC (mirror)            pfet_01v8     2 / 4         NCAS current
MNCD, MPCD             nfet, pfet    0.42 / 16     NCAS diode above TAIL, PCAS diode below VDD
M2_k, M2C_k (four)     nfet_01v8     2 / 2, 2 / 1  reference half and its cascode
MLC2_k, ML2_k (four)   pfet_01v8     2 / 2, 2 / 4  cascoded diode on PBD
CPB1 to CPB4           cap_mim_m3_1  15 x 16       PBIAS hold, about 2 pF, returned to PBD
MPK                    pfet_01v8     4 / 0.5       park follower
MPKS                   pfet_01v8     1 / 0.15      park follower's switch
SS, SR, SC             pfet_01v8     0.42 / 0.5    SHS, SHR and crowbar switches (long, review case CR-5)
SF                     nfet_01v8     0.42 / 0.15   RSTF switch, X to OUT
SX                     nfet + pfet   0.42 / 0.15   XFER switch, F to OUT
SV                     nfet_01v8     0.42 / 0.15   F to VREF while XFER is low
CP (MiM pair)          cap_mim_m3_1  4 x 4 units   C_S and C_R, 11 units each, in a ring of 30 dummies
CF                     cap_mim_m3_1  4 x 4         one unit
OTA: MI (pair)         pfet_01v8     4 / 1         two units a side, well on the tail node
OTA: ML (mirror)       nfet_01v8     2 / 1         load, diode on the X side
OTA: MT, M7            pfet_01v8     2 / 2 units   tail 200 nA (2 units), second stage 2 uA (20 units)
OTA: M6                nfet_01v8     5 / 1         second stage
OTA: CC                cap_mim_m3_1  10 x 10       Miller capacitor, bottom plate on OUT
=====================  ============  ============  ==================================================

Levels
------

The levels were set from the cluster's INT swing and the column bench. The INT figures below
come from one run outside CI of the pixel bench's deck on the extracted cluster with the
stand-in photodiode (series resistance zero, as ``make standin`` writes it), changed so that INT
floats: RST held until 1.56 ms and falling in 1 us, 500 nA into COL in place of the column, and
INT read at 1.6 ms and 8.08 ms (6.48 ms of integration) for dark, 200 fA and 800 fA.

==================  ======================  ==========================================================
level               value                   why
==================  ======================  ==========================================================
VRST                0.25 V                  unchanged; INT starts about 7.5 mV below it after the reset kick
INT range           0.24 V to 0.51 V        800 fA plus the dark current at the hot corners reaches
                                            VRST + 0.22 V (sf_hot); the bench steps INT to VRST + 0.26 V
VREF                0.15 V                  the dark output at the hot corners sits 0.55 to 0.6 V above it
DDS gain            5.5                     11 units against 2 x 1 unit (5.51 to 5.53 simulated); 0.59 V of swing at ss_hot
OUT range           0.15 V to 1.55 V        linear to VRST + 0.26 V at 1.62 V (gain 5.51 there)
C_INT               4 x 4 um MiM            unchanged; 46 fF at ss_hot from the 800 fA swing
column source       500 nA                  COL at the INT top leaves 234 mV or more on it at the corners
==================  ======================  ==========================================================

The dark current of the cluster at 85 C flows into INT (P3-1), so the dark frame rises rather
than falls, and the dark output sits above VREF at the hot corners. VREF therefore sits low,
where the PMOS-input OTA still works and its output stage (a 2 uA PMOS source in weak inversion)
reaches within 70 mV of VDD before the gain bends.

===========  =====================  ===============  ================  ==============  ============
corner       INT rise dark / 200 /  DDS swing (V)    dark output       OUT at 800 fA   OUT at the
             800 fA (mV)                             above VREF (V)    (V)             INT top (V)
===========  =====================  ===============  ================  ==============  ============
tt           0.0 / 27.2 / 123.6     0.67             0.01              0.83            1.58
ss_hot       107.6 / 134.9 / 216.9  0.59             0.59              1.33            1.55
ff_cold      0.0 / 30.6 / 141.2     0.77             0.02              0.94            1.59
sf_hot       101.6 / 131.7 / 225.3  0.67             0.56              1.37            1.55
fs_cold      0.0 / 26.7 / 123.1     0.67             0.01              0.84            1.58
===========  =====================  ===============  ================  ==============  ============

The swing and output columns are the INT rises times the column's gain from INT to OUT at that
corner (5.37 to 5.47, column bench, below), plus the column's own dark pedestal. The last column
is OUT with INT stepped to VRST + 0.26 V in the column bench, where the gain is still within
0.1 % of its value lower down. Two crossings break this. At ff, 85 C, 1.62 V the dark rise is 194 mV and 800 fA takes INT to
VRST + 0.32 V, so OUT would need 1.88 V. At ss, -40 C, 1.62 V the dark current is a few fA and
INT stays below VRST + 0.12 V, where COL leaves 115 mV or more on the column source.

The 200 fA rise is 12 % short of a quarter of the 800 fA rise at 27 C and below, because the
loop's Miller tail after the precharge takes part of a weak frame's charge (review case DR-9, an
open case of the cluster). This bends the DDS transfer in the slice, not in the column.

The slice's readout transient, the cluster and this column in one frame (``doc/slice.rst``,
``make standin`` on commit bfc60f4), gives dark rises of 109.6 mV (ss_hot) and 104.2 mV (sf_hot),
swings of 0.585 V and 0.664 V and OUT at 800 fA of 1.337 V and 1.387 V, close to this estimate.

Column bench
------------

``benches/column.sch`` drives the column from two followers built from kit devices, the cluster's
MP1 (4/0.5) and MRSEL (1/0.15) in a well on the follower's source. Row A's INT is driven from the
bench. Row B's INT floats on a 4 x 4 um MiM with the cluster's reset device, 0.42/1 to VRST. The
bench runs in one ngspice deck:

* a DC sweep of row A's INT from 0.25 V to 0.55 V, read for COL's linearity (col_nonlin_pct, and
  col_nonlin_cold_pct to 0.45 V, the top of INT at -40 C) and for the room left on the column
  source at the top (col_headroom_mv);
* the OTA alone (tobpix_ota from the column's netlist) in two copies, each with the kit devices
  of one phase around it and its loop broken at the inverting input, for the phase margin and
  unity-gain frequency in the sample phase (OUT through RSTF to X, C_S to the column, C_F to VREF)
  and the transfer phase (OUT through XFER to C_F, C_S and C_R in series to VREF), 1 pF on OUT;
* frames 0 to 5 on row A with INT stepped 0, 50, 100, 150, 200 and 260 mV above VRST between the
  samples, read for the gain (dds_gain from 0 to 200 mV, dds_gain_top to 260 mV), OUT above VREF
  (out_intN_mv) and C_S's settling (shs_settle_mv);
* frame 6 on row B in the dark, with RSEL held low from before the first reset and both resets
  11 us pulses with a 1 us fall (dds_dark_mv);
* frames 0 to 3 again with 10 mV added to the threshold of the OTA's inverting-input devices,
  read for OUT's move (dds_offset_mv). The run fails unless X moved by 10 mV within 1 mV.

Frames repeat every 350 us: SHS for 100 us, the reset, SHR for 100 us, RSTF falling at 270 us,
XFER at 271 us, CB at 280 us and OUT read from 325 us to 335 us. The transients run at reltol
1e-5 (review case CL-4). A DC sweep point that fails to converge voids the run.

The figures below are from ``signoff sim signoff/tobpix_sky130.toml column --schematic`` on the
schematic of the commit that last changed this file. One run took 42 s on one core at tt.

=============================  ======  ======  =======  ======  =======  ================
figure                         tt      ss_hot  ff_cold  sf_hot  fs_cold  row (limit)
=============================  ======  ======  =======  ======  =======  ================
dds_gain                       5.522   5.517   5.529    5.519   5.524    5.39 to 5.61
dds_gain_top                   5.523   5.514   5.530    5.515   5.525    5.39 to 5.61
dds_offset_mv                  0.065   0.074   0.072    0.062   0.043    0.5 at most
col_nonlin_pct                 0.035   0.43    0.051    0.44    0.051    1 at most
col_nonlin_cold_pct            0.042   0.11    0.046    0.11    0.046
col_headroom_mv                344     266     405      234     439
shs_settle_mv                  0.045   0.69    0.002    0.70    0.002    1 at most
pm_sample_deg                  67.0    68.5    62.9     67.2    64.8     60 at least
ugf_sample_mhz                 1.22    0.96    1.74     1.08    1.54
pm_transfer_deg                87.4    87.5    88.4     87.2    88.2     60 at least
ugf_transfer_khz               197     159     286      180     251
out_low_v (dark pedestal)      0.162   0.161   0.165    0.161   0.164
out_high_v (INT + 260 mV)      1.576   1.552   1.586    1.553   1.584
dds_dark_mv (row B, floating)  11.9    10.0    14.8     10.8    13.5
=============================  ======  ======  =======  ======  =======  ================

OUT above VREF for INT stepped by 0, 50, 100, 150, 200 and 260 mV is 12, 284, 556, 828, 1100
and 1426 mV at tt. The pedestal of 10 to 15 mV is RSTF's charge on X. At the hot corners
shs_settle_mv and col_nonlin_pct come mostly from row B, the idle neighbour, whose MRSEL drain
junction is forward biased when COL is high (review case CL-3).

Mismatch
--------

The dark frame on row B was run over 40 mismatch samples at tt through
``signoff sim signoff/tobpix_sky130.toml column --schematic --corner tt --samples 40``, and again
with ``--at vdd=1.62``, outside CI. The follower, the reset device, the column and the OTA all
take their mismatch. The spread is taken over the 40 samples' dds_dark_mv. These runs, and the crossings
below, were made before the crowbar switch in the bench's transfer-phase copy of the OTA's load
was lengthened to the column's 0.42/0.5. That copy feeds only pm_transfer_deg and
ugf_transfer_khz; in the corner runs the change moved dds_offset_mv by up to 0.023 mV and
dds_dark_mv by up to 0.11 mV, which is the spread of the transient's numerics.

===========  ==============  ================  ======================  ==================
supply       mean (mV)       sigma (mV)        least, greatest (mV)    dds_offset_mv
===========  ==============  ================  ======================  ==================
1.8 V        11.89           0.36              11.24, 12.62            0.12 at worst
1.62 V       12.17           0.40              11.49, 12.96            0.11 at worst
===========  ==============  ================  ======================  ==================

The dark_spread rows allow 2 mV. With RSEL held low from before the reset release, the
follower's threshold spread stays out of V_s - V_r, where the plan's frame put 2.06 mV of it
(review case B2-1). The review's own 40 samples, with a model of the cluster's INT and the first
netlist, gave 0.2 to 0.3 mV for the column's share of the spread, in line with these runs. In
those runs the reset kick repeated only to 1 mV until the time step was bounded at the reset's
fall, which the bench now does (review case CR-3).

At fs_cold the operating point of the second transient (the DR-5 case) converges only through
ngspice's transient fallback, and signoff notes it. The idle followers' sources, row B's and the
park follower's, are held by leakage alone at -40 C.

Crossings
---------

The crossings that the corners leave out were run once outside CI with the same bench, through
``signoff sim ... column --schematic --corner C --at temp=T [--at vdd=1.62]``. The ss crossing
takes ss_hot's high resistors and capacitors; the column's gain is a ratio of one unit, so the
capacitor corner moves only C_INT, which sits in the cluster.

==========================  ========  ===============  ===================  ========  ======  =========
condition                   dds_gain  col_nonlin_pct   col_nonlin_cold_pct  headroom  settle  pm_sample
                                      (to 0.55 V)      (to 0.45 V)          (mV)      (mV)    (deg)
==========================  ========  ===============  ===================  ========  ======  =========
ss, -40 C, 1.62 V, RC high  5.520     4.48             0.16                 33        0.001   66.3
sf, -40 C, 1.62 V           5.524     9.13             0.58                 18        0.001   64.9
ff, 85 C, 1.62 V            5.524     0.45             0.13                 304       0.72    65.4
fs, 85 C, 1.62 V            5.521     0.44             0.13                 336       0.70    67.0
==========================  ========  ===============  ===================  ========  ======  =========

At -40 C and 1.62 V COL runs into the column source above INT of about 0.45 V, so the row's
1 % over the full sweep is missed at both cold crossings (review case CR-4). INT stays below
0.42 V at -40 C (Levels), where COL is linear within 0.6 %. OUT with INT at VRST + 0.26 V reads
1.489 V at the sf crossing because COL, not the DDS stage, has bent there. The offset move stays
at 0.1 mV or less and the sample-phase margin at 64.9 degrees or more at every crossing.
