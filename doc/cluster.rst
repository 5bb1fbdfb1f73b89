tobpix_cluster4
===============

The cluster holds four pixels stacked along the column and the half of the zero-biased buffer
that sits with them. Each pixel is a P+/N-well photodiode (PDk) behind a pfet select switch
(MRIk) on the shared bus BUS. The gain stage compares BUS with VCOM and drives G, the gate of
the common-gate pfet MIN, which passes the selected photocurrent from BUS onto the integration
node INT. INT is reset to the rail VRST by MRST and drives the follower MP1, whose row-select
switch MRSEL joins it to the column line COL.

The gain stage is half a differential pair with cascodes: M1 and its cascode M1C, and the
cascoded load ML and MLC from VDDPIX. The other half (M2, the PBIAS diode and the tail device)
sits in the column, so the cluster's ports TAIL, PBIAS, PCAS and NCAS run the length of the
column. M1's gate (AZG) is coupled to BUS through C_AZ and joined to G by the auto-zero switch
SAZ while AZ is asserted. MPRE holds BUS at VNW in the same phase.

Ports
-----

=========================  ==============  =====================================================
port                       kind            meaning
=========================  ==============  =====================================================
VDDPIX, VSS                supply          cluster supply, ground and substrate
VNW                        reference       pixel N-well and photodiode cathodes
VRST                       reference       reset level of INT
TAIL                       bias            common source node of M1 and the column's M2
PBIAS, PCAS, NCAS          bias            load gate, load cascode gate and M1 cascode gate, from the column
SEL1 to SEL4               logic, low      pixel select
PRE, AZ, RST               logic, high     bus precharge, auto-zero, reset of INT
RSEL                       logic, low      row select
COL                        analog out      column line, biased by the column's current source
PD1 to PD4, BUS, INT       test access     photodiode anodes, bus, integration node
=========================  ==============  =====================================================

Logic levels swing from VSS to VDDPIX. The complements AZB, PREB and RSTB are made by three
minimum inverters in the cluster, so one line per row signal is enough when clusters tile.

Devices
-------

The sizes are the plan's first sizing. They are written once, in ``SIZES`` of
``tobpix/blocks/cluster4.py``, and both the netlist and the layout are drawn from them.

=============  =========================  =============  =========================================
device         kind                       W / L (um)     nets (d g s b, or anode cathode, top bottom)
=============  =========================  =============  =========================================
PD1 to PD4     diode_pd2nw_05v5           28.81 um2      PDk VNW
MRI1 to MRI4   pfet_01v8                  0.42 / 1       BUS SELk PDk VNW
MPRE           pfet_01v8                  0.42 / 0.5     BUS PREB VNW VNW
MIN            pfet_01v8                  1 / 2          INT G BUS VNW
M1             nfet_01v8                  2 / 2          N1 AZG TAIL VSS
M1C            nfet_01v8                  2 / 1          G NCAS N1 VSS
ML             pfet_01v8                  2 / 4          N2 PBIAS VDDPIX VDDPIX
MLC            pfet_01v8                  2 / 2          G PCAS N2 VDDPIX
CAZ            cap_mim_m3_1               5.6 x 4.5      AZG BUS (50 fF at 2 fF/um2)
SAZ            pfet_01v8                  0.84 / 0.3     AZG AZB G VNW
SAZD           pfet_01v8                  0.42 / 0.15    AZG AZ AZG VNW
MRST           nfet_01v8                  0.42 / 1       INT RST VRST VSS
MRSTD          nfet_01v8                  0.42 / 0.5     INT RSTB INT VSS
CINT           cap_mim_m3_1               4 x 4          INT VSS (32 fF)
MP1            pfet_01v8                  4 / 0.5        VSS INT SF SF (two fingers)
MRSEL          pfet_01v8                  1 / 0.15       COL RSEL SF SF
inverters      nfet_01v8, pfet_01v8       0.42 / 0.15    AZ, PRE and RST to AZB, PREB and RSTB
=============  =========================  =============  =========================================

SAZ and its half-size dummy SAZD sit in an N-well at VNW. During auto-zero M1 is
diode-connected through its cascode, so AZG settles at VCOM plus the pair's offset, and with
VCOM equal to VNW the junctions on AZG see only that offset and the release kick. An nfet switch
would leak through a junction reverse biased by a volt. ``doc/az_hold.rst`` gives the hold
figures of the auto-zero path and the choices that were run, and the hold misses its 0.5 mV at
85 C.

The photodiode is a 5.5 um square with its corners cut at 135 degrees, 0.8 um along each edge.
The kit's Magic rules allow only right angles on diffusion (x.2), so each cut is drawn as a
staircase of 0.1 um steps along the 45-degree line. The drawn area is
5.5 x 5.5 - 2 (0.8 x 0.8 + 0.8 x 0.1) = 28.81 um2. A staircase is Manhattan, so the extracted
junction edge stays 22 um, the same as the square's.

Floorplan
---------

The photodiodes sit on the left in one N-well strip (VNW), one every pixel pitch along the
column. No metal is drawn over them, and only the local interconnect of the anode contact
reaches in. Each select switch sits just above its photodiode. MPRE and MIN use the
spare room of the first two slots, and every slot has its own N-well tap.

Right of the strip runs a channel of vertical met2 rails, one per net, which carries the column
lines through the full height so that clusters abut along the column. The other transistors sit
under the right half of the channel, one device per horizontal band, in wells alternating with
bare substrate: the VDDPIX well (load and inverter pfets), the input pair's nfets, a VNW well
for SAZ and SAZD, the reset nfets and the SF well (MP1, MRSEL). Every terminal has a met1 pad at a
height of its own within its band and a met1 stub to its rail, so two nets can only meet on
stubs of one height, which the generator refuses to draw. A substrate tap runs along the
channel beside the strip, which keeps every diffusion within the kit's latch-up distance of a
tap.

The row signals run across the block on met3, two lines in each gap between photodiodes, so
they tile across columns. C_AZ and C_INT sit over the channel between row-line pairs, because
the kit wants 1.34 um from a MiM plate to any other met3.

Clusters abut on all four sides. The column rails run from edge to edge, the row lines and a
VSS strap along the bottom edge run from side to side, and every well keeps half the N-well
spacing from the edges of the boundary. ``tobpix_cluster4_array2x2`` places four clusters at
that pitch, two along the column and two across, and goes through DRC, LVS and extraction in
signoff beside the cluster. Its ports are the column lines of each column (``VDDPIX_C0``), the
row lines of each row (``SEL1_R0``), the test ports of each cluster (``BUS_R0C1``) and one
``VSS``, because every cluster taps the same substrate.

Figures
-------

The figures below come from ``make`` (``python -m tobpix.build --kit sky130``) and from
``signoff run signoff/tobpix_sky130.toml`` on the commit that last changed this file.

===================================  ==========================================
figure                               value
===================================  ==========================================
X
pixel pitch                          16.21 um across the column, 12.4 um along it
photodiode area                      4 x 28.81 um2
fill factor                          14.3 % (photodiode area over the cluster's boundary)
stretch rows pitch_x and pitch_y     missed: 16.21 um against 10 um, 49.6 um against 40 um
===================================  ==========================================

The pitch misses the stretch rows. Across the column the rail channel costs about 9 um, and
along it the one-device-per-band column of the buffer sets 49.6 um. Closing the pitch needs the
buffer's devices spread over all four slots with shorter rails, which goes with the resizing
by simulation.

What is not done yet
--------------------

The sizes are not yet set by simulation. The DC loop bench, the corner figures (bias, injection
efficiency, loop gain, M1's Vds margin, the dark current into INT) and the review's cluster
tests belong to the sizing work that follows, and ``doc/design_review.rst`` names each of them.
