Readout bench
=============

The readout bench ``pixel`` (``benches/pixel.sch``) drives ``tobpix_cluster4`` with the column's
reference half of the gain stage drawn from kit devices beside it. ``make`` netlists the schematic
with xschem into ``build/sky130/bench/pixel.spice``, and signoff runs that deck on the extracted
cluster at every corner and mismatch sample of ``signoff/tobpix_sky130.limits.toml``. This first
version holds the loop part: INT is held from the bench, and the figures come from a transient
after auto-zero, because C_AZ leaves no closed loop at DC (review case R2-1). The readout
transient (power-up, five frames, the column) comes with the column and the slice.

Testbench
---------

==========================  ==============================================================
element                     what it does
==========================  ==============================================================
Xdut                        the cluster; signoff supplies its extracted netlist
XM2, XM2C, XML2, XMLC2      reference half: M2 (gate on VCOM) and its cascode, the cascoded
                            PBIAS diode, sizes equal to M1, M1C, ML and MLC
XMT, XMTB                   tail device (200 nA) mirrored from IREF (100 nA)
XMNCD, XMPN                 NCAS one Vgs of a 0.42/16 nfet above TAIL, fed 100 nA
XMPCD, XMNC2                PCAS one Vsg of a 0.42/16 pfet below VDD, fed 100 nA
Iph1 to Iph4                photocurrent from VNW into each anode
Vint, Ioff                  INT held at 0.25 V or 0.55 V
VNW, VCOM, VRST, COL        references, each a Norton source with 1 kOhm
SEL1 to SEL4, RSEL, RST,    logic drivers with 1 kOhm; pixel 1 and the row selected,
AZ, PREB                    the reset off
==========================  ==============================================================

The row is selected so that the follower's source sits on COL. With RSEL high it floats, drifts
by 0.12 to 0.16 V over the window at the cold corners, and Mp1's gate capacitance turns that
drift into tens of femtoamperes into the held INT (review case TS-3).

The tail carries the pair's 100 nA and the 100 nA of the NCAS diode, which stands on TAIL so
that M1's drain sits a fixed nfet Vgs above its source at every corner.

Two source choices are unusual and are needed because the benches run with gmin and abstol at
1e-18. A voltage source whose branch current stays near zero (a reference, a logic line, a gate
bias) cannot meet the 1e-18 current tolerance, and ngspice then stops with "timestep too small".
The references and logic lines are therefore Norton sources with 1 kOhm, and the voltage source
that holds INT carries a fixed 1 nA from ``Ioff``. The current into INT is ``i(Vint) + 1 nA``,
taken as a vector before it is averaged, because a measure of the raw branch current keeps only
seven digits.

Each run steps through seven points in one ngspice process:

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

Every point starts from an operating point with AZ high and PREB low. AZ falls at 50 us, PREB
rises from 60 us to 80 us, the settle runs to 1.58 ms and the 6.5 ms window to 8.08 ms. Before each
transient the bench checks that the operating point has every anode between VNW - 0.1 V and
VNW + 0.8 V, and stops the run with an error line otherwise (review case DR-2, below).

Figures
-------

``python -m tobpix.pixel`` is the bench's post script. It reads the run log and prints:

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
==================  ==========================================================================

The efficiency is read at the end of the window because a dark point below 85 C is not settled
at 1.58 ms. In the dark nothing but MIN holds BUS, so G creeps up towards the rail, and the charge
it moves through MIN's gate capacitance and the BUS-G wiring (about 1.3 fF together) reaches INT
as a tail of nVt C / t: about 28 fA at 1.58 ms and 5 fA at 8 ms at tt. A lit point has no such
tail. ``inj_eff_settle`` keeps the earlier reading, and ``charge_ratio`` shows what the tail costs
over a real window (review case DR-9).

The post script fails the run when a point, a value or a marker is missing or garbled, and when
G lies within 50 mV of VSS or of VDDPIX at any point, because the gain stage has then lost the
loop. ``tests/test_pixel.py`` works every figure by hand on a made-up log.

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
  at tt stops in about 2 s.

Each row that the photodiode reaches therefore stands in ``signoff/pending`` with a reason that
starts with "tool:". The smallest own check stands in: ``make standin`` (run by ``make signoff``)
runs the same deck on the same extracted netlist, at the same corners and samples, with
``rs_int=0`` appended to each photodiode line of a copy written at run time
(``tobpix/standin.py``). Its table is printed beside signoff's and never signs a row off.

Run time
--------

One run of the seven points took 7.1 to 7.6 s on one core at tt, ss_hot and sf_hot, 13.9 s at
fs_cold and 17.4 s at ff_cold, where ngspice finds several operating points only through its
transient fallback; about 5 s of each is model loading. signoff's own runs stop at the first
operating point, so its spec check takes under half a minute. On a clean clone restricted to two
cores, ``.ci/run`` took 11.5 minutes, of which the stand-in's 85 runs took 10.
