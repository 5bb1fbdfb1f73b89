Readout bench
=============

The readout bench ``pixel`` (``benches/pixel.sch``) drives the slice: ``tobpix_cluster4`` and
``tobpix_column`` placed side by side and wired as ``tobpix_slice`` wires them (``doc/slice.rst``).
``make`` netlists the schematic with xschem into ``build/sky130/bench/pixel.spice``, and signoff
runs that deck with the extracted cluster and the column's schematic at every corner and mismatch
sample of ``signoff/tobpix_sky130.limits.toml``. Each run has two parts in one ngspice process:
the loop part, with INT held from the bench, and the readout transient, with INT floating, from
power-up through six frames. A parameter ``readout`` chooses between them; the control block
sets it to 1 and resets the circuit between the parts. The loop figures come from a transient
after auto-zero, because C_AZ leaves no closed loop at DC (review case R2-1).

Testbench
---------

==========================  ==============================================================
element                     what it does
==========================  ==============================================================
Xdut                        the cluster; signoff supplies its extracted netlist
Xcol                        the column (reference half, tail, bias mirrors, column source,
                            sample pair and DDS stage); signoff supplies its schematic
Vvdd, Vvddpix, Iref         column supply, cluster supply, 100 nA into IREF; with readout = 1
                            each rises from 0 over 10 us
Cl                          1 pF on OUT
Iph1 to Iph4                photocurrent from VNW into each anode, set by the loop part
Iph1f                       frames 0 to 4's photocurrent on PD1 (readout), 800 fA after them;
                            Iph2 to Iph4 are 800 fA there, Iph2 200 fA in frame 5
Rbl2 to Rbl4                1e15 Ohm from VNW to the deselected anodes (see below)
Vint, Rhold, Ioff           INT held at 0.25 V or 0.55 V through 1 Ohm in the loop part; in the
                            readout Rhold is 1e18 Ohm and Ioff 0, so INT floats
VNW, VCOM, VRST, VREF       references, each a Norton source with 1 kOhm
SEL1 to SEL4, PREB, AZ,     logic drivers with 1 kOhm: pixel 1 selected until frame 5, which
RST, RSEL, SHS, SHR, CB,    selects pixel 2; the loop part's waveforms and the frame's are
RSTF, XFER                  separate sources on one resistor, each scaled by readout or
                            1 - readout
MSEL1N to MSEL4P            the slice's four select inverters (kit nfet and pfet 0.42/0.15 on
                            VDDPIX), which make SEL1B to SEL4B for the anode clamps
Crst                        1 nF on RST, so that each reset falls as a 1 us exponential
Vmark, Rmark                no current, and each corner of Vmark is a time step that ngspice
                            must take, 10 over each fall of AZ, repeated every frame
Vread, Rread                no current, a time step on each end of the loop part's readings
==========================  ==============================================================

In the loop part SHS and SHR are held high, so the sample capacitors hang on COL and no node of
the column floats at the operating point; RSTF is closed and the OTA sits at unity gain.

The deselected anodes have no DC path but their off select switch and their own junction, which
at -40 C carries about 1e-20 A, less than gmin (1e-18 S) draws. Their operating point then has no
answer, gmin stepping failed at ff_cold and fs_cold, and ngspice's transient fallback left them
anywhere from 0 V to VNW. Rbl2 to Rbl4 give them 1e-15 S to VNW: a lit deselected anode 0.45 V
above VNW loses 0.45 fA of its 800 fA to them, and with them every corner's operating points
converged through gmin stepping alone. Since the anode clamps, a deselected anode is also held
at VNW by its clamp; the resistors stay and draw nothing then.

The row is selected so that the follower's source sits on COL. With RSEL high it floats, drifts
by 0.12 to 0.16 V over the window at the cold corners, and Mp1's gate capacitance turns that
drift into tens of femtoamperes into the held INT (review case TS-3).

The tail, the column's, carries the pair's 100 nA and the 100 nA of the NCAS diode, which stands
on TAIL so that M1's drain sits a fixed nfet Vgs above its source at every corner.

Two source choices are unusual and are needed because the benches run with gmin and abstol at
1e-18. A voltage source whose branch current stays near zero (a reference, a logic line, a gate
bias) cannot meet the 1e-18 current tolerance, and ngspice then stops with "timestep too small".
The references and logic lines are therefore Norton sources with 1 kOhm, and the voltage source
that holds INT carries a fixed 1 nA from ``Ioff``. The current into INT is ``i(Vint) + 1 nA``,
taken as a vector before it is averaged, because a measure of the raw branch current keeps only
seven digits.

The loop part steps through seven points:

=====  ===============  ====================  ==========
point  photocurrent on  pixels 2 to 4         INT (V)
       pixel 1
=====  ===============  ====================  ==========
d0     dark             dark                  0.25
d1     dark             dark                  0.55
l0     200 fA           dark                  0.25
l1     200 fA           dark                  0.55
h0     800 fA           dark                  0.25
h1     800 fA           dark                  0.55
k0     dark             800 fA                0.25
=====  ===============  ====================  ==========

Every point starts from an operating point with AZ high and PREB low. AZ falls from 50 us over
``azfall`` (a bench parameter, 1 us unless an edge-rate sweep sets 100 ns or 2 us), PREB
rises from 60 us to 80 us, the settle runs to 1.58 ms and the 6.5 ms window to 8.08 ms. Each
transient stops as soon as an anode leaves VNW - 0.1 V to VNW + 0.8 V, at its operating point or
at any later step, and the run then ends with an error line (review case DR-2, below). The
readout transient and its figures are described in ``doc/slice.rst``.

Step control
------------

The loop part runs with gear integration, reltol 1e-4, trtol 35, a charge tolerance of 1e-19 C
and a step ceiling of 200 us, which only the flat part of the window reaches. Two sources carry
no current and only place time steps. Vmark puts 10 steps on the fall of AZ, a ceiling of
azfall / 10 there, because the balance that the auto-zero leaves at 85 C follows the time steps
over that fall. With ngspice's own step control alone the loop part at ss_hot put G 0.4 mV and
pd_bias 19 uV away from the reference run. In the readout at ss_hot, at reltol 3e-5 and trtol 140,
the frames' OUT moved by up to 41 mV with 10 steps over the fall and by less than 0.9 mV with 100. Vread puts
a step on each end of the loop part's readings, so that no average falls between two steps.
``.option noopiter`` skips the first plain Newton attempt of each operating point, which failed at
every loop point of all five corners. The readout runs with the trapezoidal rule at reltol 2e-5,
trtol 140, 1e-19 C and a 100 us ceiling, and ends at 49.78 ms, just after its last reading. gmin
and abstol stay at 1e-18 everywhere.

The anode check of review case DR-2 used to be an ``op`` of its own before each transient, the
same solve that the transient then repeated. It is now a set of ``stop when`` conditions on the
transient's own operating point and steps, which saves one operating point per loop point
(900 to 2000 Newton iterations, more at the cold corners).

Figures
-------

``python -m tobpix.pixel`` is the bench's post script. It reads the run log and prints the loop
part's figures below, the readout's (``doc/slice.rst``) and pass, which it judges against the
project's copy of the limits file:

==================  ==========================================================================
figure              definition
==================  ==========================================================================
pd_bias_mv          BUS - VNW of largest magnitude over the six loop points, read at the end
                    of the settle and at the end of the window
inj_eff             (I(INT) at 200 fA - I(INT) dark) / 200 fA at the end of the window, least
                    over both INT levels
inj_eff_settle      the same at the end of the settle
leak_pct            (I(INT) of k0 - I(INT) of d0) / 200 fA in %, the larger in magnitude
supply_ua           current from VDDPIX over the window, largest point
m1_vds_mv           N1 - TAIL, least over the 200 fA and 800 fA points
m1c_vds_mv          G - N1, least over the same points
g_low_v, g_high_v   range of G over every point and reading
charge_ratio        charge into INT over the window, 200 fA less dark, over 200 fA x 6.5 ms;
                    least over both INT levels (review case DR-9)
settle_residue_pct  largest change of I(INT) over the last 0.4 ms of the settle, in % of 200 fA
int_dark_fa         I(INT) of the dark points at the end of the window, the larger in magnitude
int_leak_change_fa  I(INT) of d1 less d0 at the end of the window, the change across the INT
                    range (review case DR-4)
==================  ==========================================================================

The efficiency is read at the end of the window because a dark point below 85 C is not settled
at 1.58 ms. In the dark nothing but MIN holds BUS, so G creeps up towards the rail, and the charge
it moves through MIN's gate capacitance and the BUS-G wiring (about 1.3 fF together) reaches INT
as a tail of nVt C / t: about 28 fA at 1.58 ms and 5 fA at 8 ms at tt. A lit point has no such
tail. ``inj_eff_settle`` keeps the earlier reading, and ``charge_ratio`` shows what the tail costs
over a real window (review case DR-9).

The post script fails the run when a point, a frame, a value or a marker is missing or garbled,
and when G lies within 50 mV of VSS or of VDDPIX at any point or frame, because the gain stage has
then lost the loop. ``tests/test_pixel.py`` holds every figure against a hand calculation on a
made-up log.

Review case DR-2
----------------

With the kit photodiode exactly as signoff supplies it, no run of this bench gives figures.
The diode's subcircuit has a series resistance ``rs_int`` of 600 pOhm, about 5e10 S at the drawn
area, and double precision then cannot resolve femtoampere currents at the anode: the residue of
a converged Newton step is about 1e-16 of 5e10 S times the anode voltage, tens of microamperes.
What was seen:

* A current-driven diode behind a 0.42/1 select switch at tt (operating point, 200 fA in) puts the
  anode at 1.51 V and 5 uA through the switch; the dark case gives the same.
* ``.option klu``, ``gminsteps=100`` and ``reltol=1e-3`` give the same solution; ``srcsteps=100``
  with ``noopiter`` gives -0.43 V and -1.4 uA; a transient with ``uic`` from 1.2 V stops with
  "timestep too small" at 8.5e-17 s.
* The bench's operating point on the extracted cluster at tt puts PD1 at -0.27 V and the three
  deselected anodes at 0 V, against VNW at 1.2 V. Without the anode check the transient then
  crept on for more than 7 minutes without finishing its first point; with it, ``signoff sim``
  at tt stops in about 2 s. With the check on the transient's own operating point,
  ``signoff sim signoff/tobpix_sky130.toml pixel --corner tt --samples 2`` stopped all five of its
  runs at that operating point (PD1 at -0.27 V) within 2.2 s.
* With the column in the bench, in 2 of 81 runs of ``signoff sim ... pixel --corner tt`` (the tt
  corner and its mismatch samples, outside CI) gmin and source stepping failed and ngspice went on
  to its transient operating point; one of them then crept on for more than 11 minutes. Changing
  the transient op's step (``optran``) did not stop the creep, so the bench carries
  ``minutes = 2`` in ``signoff/tobpix_sky130.toml``, which bounds such a run; a good run of the
  stand-in takes about half a minute.

Each row that the photodiode reaches therefore stands in ``signoff/pending`` with a reason that
starts with "tool:". The smallest own check stands in: ``make standin`` (run by ``make signoff``)
runs the same deck on the same extracted netlist, at the same corners and samples, with
``rs_int=0`` appended to each photodiode line of a copy written at run time
(``tobpix/standin.py``). Its table is printed beside signoff's and never signs a row off.
It also runs our own rows of ``signoff/tobpix_sky130.toml`` whose figure is on the bench (m1_vds,
for example), and its source column marks each row as ``own`` or ``locked``.

Run time
--------

One run of both parts took 21.5 s (ss_hot) to 28.5 s (fs_cold) on one core at commit 63873b7.
At commit 427e39c it takes 0.29 to 0.44 of the old deck's time when both run side by side, which
comes to about 9 s at tt, ss_hot and sf_hot and 10 to 11 s at ff_cold and fs_cold on the idle
machine (``doc/slice.rst``, Run time, gives the table, the command and the accuracy against a
reference run). Of the old run about 3.4 s went to the ``.lib`` line of the kit's library alone.
signoff's own runs stop at the first operating point within a few seconds, or at the two-minute
bound.
