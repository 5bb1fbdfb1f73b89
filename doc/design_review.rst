Design review
=============

Before design work the plan went to reviews that had no part in writing it, each given only the
requirements and the plan and asked to break it with worked cases (DR-1 to DR-11). A second
reading of the plan sent cases R2-1 and R2-2. The first drawing of the auto-zero switch, in a
well tied to G, went to a review of the same kind with short ngspice runs, and the G well was
dropped (AZ-1 to AZ-5). The sizing of the cluster with the loop part of the pixel bench
changed the plan in three steps, and each step went to a fresh review of the same kind (RV-1 to
RV-4, TS-1 to TS-4, P3-1 and P3-2, below), and the column's design went to one more (CR-1 to
CR-5, with our own CL-1 to CL-5). Cases that the steering repository's later reviews
sent (INT-1, B2-1 to B2-4, NL-1, and the third round R3-1 to R3-5, FD-1 and HB-1) are listed with
the work that answers them. The load auto-zero that answers the third round went to one more
fresh review (HR-1 to HR-3), with our own cases LA-1 to LA-4 from its design, and so did the
anode clamps and the rework of G's wiring for the dimmest frames (AC-1 to AC-6, with our own DF-1
to DF-4). Each row gives the
failing case as found, the fix or the reason for none, what covers it, and where it stands.

The status names the work that brings a missing test: *column* is the column and its own bench,
*slice* the slice and the readout transient, *SG13G2* the second kit.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - DR-1
     - serious
     - The leakage table read the photodiode in SI units. In the kit's um units a 28 um2 diode has
       19.5 pA of saturation current at 85 C, about 0.45 pA per mV of bias, and a DC loop at
       ss_hot gave -5 mV, 2.8 pA of dark current and an injection efficiency of 0.94.
     - Cascoded, auto-zeroed gain stage (M1C, MLC, CAZ, SAZ). Photodiode of at least 28 um2,
       drawn for least perimeter: 28.81 um2 and 22 um.
     - ``tests/test_photodiode.py``: current at -30 mV and capacitance against hand values at
       27 C and 85 C; ``test_four_photodiodes_of_the_hand_area``
     - done: 6.69 fA and 10.34 pA, 23.2 fF and 24.7 fF, within 5 ppm of the hand values
   * - DR-2
     - serious
     - The kit photodiode's series resistance makes the matrix ill-conditioned at femtoamperes,
       and a current-driven diode alone failed every operating-point method.
     - Every bench must converge with the kit model as signoff supplies it, or a 'tool:' row
       stands.
     - the pixel bench's anode check on every run; ``doc/readout_bench.rst``
     - holds with the kit model as supplied: every operating point puts the anodes 1.2 to 1.52 V
       off VNW. Rows stand as 'tool:' rows; ``make standin`` reports beside them
   * - DR-3
     - serious
     - Lit, deselected pixels leaked 797 fA into BUS through 0.42/0.15 select switches at tt and
       1.62 V.
     - MRI1 to MRI4 are 0.42/1.
     - point k0 of the pixel bench (leak_pct) at every corner and at the crossings
     - done: 0.17 % of 200 fA or less, ``doc/cluster.rst``
   * - DR-4
     - serious
     - Two large reset nfets kicked INT to -0.2 V and then pulled it up by 334 fA in the dark.
     - One nfet 0.42/1 to the rail VRST, C_INT a MiM of 32 fF. The half-size dummy of the first
       sizing was removed again (INT-1).
     - reset-release transient of MRST at every corner (schematic run); int_kick_mv of the
       readout frame and int_leak_change_fa of the loop part (``doc/slice.rst``)
     - done on the stand-in: kick -6.3 to -6.6 mV at the corners (sigma 0.06 mV over 40
       samples), leak change from 0.25 V to 0.55 V -1.9 fA (ss_hot) and -5.4 fA (sf_hot)
   * - DR-5
     - serious
     - The DDS stage multiplied the OTA offset by 1 + G, giving about 12 mV of dark spread.
     - Both samples taken with bottom plates on the OTA input while it sits at unity gain.
     - row col_dds_offset (10 mV in series with the OTA input); rows dark_spread and
       dark_spread_low_vdd of the slice
     - done on the schematic: OUT moves 0.04 to 0.07 mV at the corners; C_F stores the offset
       (CL-1)
   * - DR-6
     - serious
     - The follower needs 0.8 to 1.1 V between INT and COL, and at ss_hot and 1.62 V the INT
       ceiling was 0.30 V against 0.37 V needed.
     - Levels rebuilt from simulated Vsg, MP1 wide (4/0.5) in a well tied to its source.
     - rows col_linearity and col_shs_settle of the column bench
     - done on the schematic: 0.44 % and 0.70 mV at worst (sf_hot); the column source keeps
       234 mV or more at the INT top
   * - DR-7
     - serious
     - Capacitor corners spread the swing by about 20 %, to 0.47 V at tt.
     - Larger C_INT and a DDS gain near 5; the gain is 5.5 from 11 units against 2 x 1 unit, so the
       capacitor corners leave the DDS gain alone and move only C_INT.
     - dds_swing at ss_hot and ff_cold in the readout frame (``doc/slice.rst``); the crossing of
       capacitor corners against transistor corners
     - done on the stand-in: 0.585 V at ss_hot, 0.773 V at ff_cold. Crossings: ff, -40 C with high
       R and C 0.591 V; ss, 85 C, 1.62 V with low R and C misses (0.484 V, OUT at the rail, P3-1)
   * - DR-8
     - serious
     - In the dark the loop has a second equilibrium with BUS far below VNW.
     - MPRE (pfet 0.42/0.5 from VNW) precharges BUS every frame, and the bench fails a run with
       G at a rail.
     - the post script fails a run whose G is within 50 mV of a rail, in the loop points and in
       every frame; the readout's power-up from 0 V with a dark first frame (bus_first_rst_mv)
     - done on the stand-in: BUS 1.15 mV (tt) and 0.29 mV (ff_cold) under VNW just before the reset
       that starts the first integration, 1.72 mV at worst over the corners and 80 samples.
       With an inverter on PRE the loop did fall into this state after extraction (EX-1)
   * - DR-9
     - serious
     - After a dark frame, G's charge comes out of BUS through the Miller capacitance and frame 1
       received 0.877 of its charge.
     - M1 is cascoded (M1C), and a measured settle of 1.5 ms or more precedes RST.
     - charge_ratio of the loop part (window charge at 200 fA less dark, over the ideal);
       charge_ratio_f1 of the readout (frame 1 after the dark frame, ``doc/slice.rst``)
     - missed: charge_ratio_f1 0.977 to 0.978 at 27 C and below and 0.99 at 85 C against 0.99
       (own row charge_ratio_f1, ``doc/slice.rst``); was 0.91 to 0.93. The rest is the dark
       frame's tail through G's remaining coupling (DF-1, DF-2)
   * - DR-10
     - serious
     - A tail cut to a tenth passed every bias row, and the nominal design had only 55 mV of Vds
       on M1 at ff_cold.
     - The starved_tail fault cuts the tail to 1/1000 or less, and M1 keeps 150 mV of Vds.
     - row m1_vds (150 mV) of signoff/tobpix_sky130.toml; the starved_tail fault
       (``tests/faults/starved_tail.patch``, the tail devices' gates on VSS) and its stand-in run in
       ``tests/test_faults.py``
     - M1 155 mV at worst over the corners (ff_cold), 149 mV at the sf, -40 C, 1.62 V crossing;
       starved_tail planted against the four tail units; the rows are 'tool:' rows (DR-2), and
       the stand-in test runs in ``tests/test_faults.py``
   * - DR-11
     - serious
     - On SG13G2 the thin-oxide gate current on BUS exceeds the signal.
     - Leakage study first on that kit.
     - SG13G2 DC leakage bench (SG13G2)
     - not built yet (SG13G2)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R2-1
     - serious
     - C_AZ is open at DC. No switch state of the planned operating point gives a closed loop, so
       a DC bench cannot measure pd_bias, inj_eff or leak_pct, and a bench element across C_AZ
       would hide the auto-zero's own errors.
     - The readout bench takes these figures from a transient: auto-zero, release, INT held at
       each level, the loop settled, then BUS and the INT current read, and read again after a
       full 6.5 ms window. No bench element is placed across C_AZ.
     - the pixel bench, ``doc/readout_bench.rst``
     - done: figures from a transient after auto-zero, read after the settle and after the window
   * - R2-2
     - serious
     - M1's gate floats on C_AZ for 8 ms. An nfet S_AZ at 85 C leaks far more than the 3 fA that
       0.5 mV allows.
     - S_AZ and its dummy are pfets in the VNW well, resized to 0.84/0.3 and 0.42/0.15. With no
       pair offset the hold bench gives 0.509 mV at ss_hot and 0.029 mV at sf_hot; with a 2.5 mV
       offset 2.64 mV and 2.16 mV.
     - ``tests/test_az_hold.py``, ``doc/az_hold.rst``
     - done by the load auto-zero: the junctions on AZG see 0.09 mV at 85 C, and the hold
       check gives at most 0.27 mV at M1's gate (``doc/az_hold.rst``); the earlier misses went
       with the T-switch
   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - AZ-1
     - serious
     - During integration G leaves its auto-zero level (about VCOM) for 0.56 to 0.94 V to carry
       the photocurrent through MIN, which forward biases AZG's diffusions into the G well by
       0.26 to 0.64 V: 14 pA to 3 nA out of AZG. In the loop only 0.015 to 0.055 of the charge
       reached INT.
     - The G well is dropped. S_AZ and SAZD sit in a VNW well.
     - review runs; ``doc/az_hold.rst``
     - fixed
   * - AZ-2
     - serious
     - The G well's junction couples G to AZG with 0.9 to 1.5 fF, which caps the loop gain near
       35 to 55.
     - As AZ-1. The junction now goes to VNW, a reference.
     - review runs
     - fixed
   * - AZ-3
     - serious
     - In the VNW well, AZG sits at VCOM plus the pair's offset. With a 10 mV offset at ss_hot and
       sf_hot the loop delivered 0.013 to 0.019 of the charge, with G at the rail.
     - None found yet. Larger C_AZ and a smaller pair offset are the sizing's levers, and the hold
       needs a mismatch run at 85 C.
     - ``tests/test_az_hold.py`` (2.5 mV offset, listed misses); review runs of RV-1 and TS-2
     - open; see RV-1
   * - AZ-4
     - serious
     - A 0.42/0.25 dummy on a 0.42/0.5 switch over-cancels by about two times, giving +1.3 to
       +3.2 mV referred to BUS.
     - SAZ 0.84/0.3 with SAZD 0.42/0.15: the hold bench's kick is -1.02 to +0.04 mV over the
       corners. No sizing cancels it at every corner.
     - kick column of ``doc/az_hold.rst``; bias of the pixel bench at every corner
     - superseded: the dummy length is now set by the loop's balance at 85 C (TS-1, P3-1)
   * - AZ-5
     - serious
     - With drawn diffusion an nfet switch and dummy leak 854 fA from AZG at ss_hot, and an nfet
       0.42/1 about 230 fA at 85 C, not the 36 fA of the plan's table. Without ``ad``, ``as``,
       ``pd`` and ``ps`` the kit model reads a flat 10 fA at every temperature.
     - The schematic netlist writes the drawn diffusion of every transistor. The reset device's
       leak (DR-4) must be judged with it.
     - ``test_netlist_sizes_of_the_plan`` (hand values of ``ad`` to ``ps``); the INT junction
       run of ``doc/cluster.rst``
     - done

Later findings on the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - INT-1
     - serious
     - Every minimum junction on INT leaks a few hundred fA at 85 C, and with the reset
       dummy the net was about -0.4 pA at both hot corners, more than the 200 fA signal.
     - The dummy is removed and MIN is of minimum width, so MIN's drain (into INT) and MRST's drain
       (out of INT) nearly cancel.
     - DC run of the INT devices at every corner, ``doc/cluster.rst``
     - done: -6 to -16 fA at the hot corners
   * - B2-1
     - serious
     - The follower's select step on the floating INT stays in V_s - V_r.
     - The follower in one state at the integration start and both samples.
     - the column bench's dark frame over 40 samples; rows dark_spread and dark_spread_low_vdd
     - column: RSEL held low from before the reset release until after SHR; dark output over
       40 samples at tt mean 11.9 mV, sigma 0.36 mV at 1.8 V and 12.2 mV, 0.40 mV at 1.62 V.
       Slice (stand-in, 'tool:' rows): sigma 0.58 mV at 1.8 V and 0.52 mV at 1.62 V
   * - B2-2
     - serious
     - The dark output sits below VREF at the hot corners and 800 fA at ff_cold clips the OUT range.
     - OUT range from simulated extremes.
     - OUT range of the column bench; dds_dark_mv, out_top_v and the dds rows of the readout
     - The dark current of the cluster flows into INT (P3-1), so the dark output sits 0.60 V
       (ss_hot) and 0.57 V (sf_hot) above VREF, and the 800 fA frame reaches 1.387 V at sf_hot,
       0.16 V under the column's 1.55 V bend. At 85 C and 1.62 V with ff, fs, or ss and low R
       and C the lit frames reach the rail. open (P3-1)
   * - B2-3
     - serious
     - The INT budget left out the reset-release kick and the select step.
     - Kicks removed first, then the COL ceiling lowered.
     - the column bench at ss, -40 C, 1.62 V (``doc/column.rst``); the slice's crossing runs
       (``doc/slice.rst``)
     - Reset kick -7.5 to -8.4 mV and the same at both resets, select step kept out of both samples
       because RSEL stays low (B2-1). At ss, -40 C, 1.62 V INT reaches VRST + 0.12 V for 800 fA and COL leaves
       115 mV or more on the column source. The slice at that crossing: 0.11 % and 0.674 V
   * - B2-4
     - serious
     - With both half-pair gates at VNW = VCOM, M1 and its cascode had 59 to 186 mV between G
       and TAIL, so they sat in triode.
     - VCOM moves to 0.85 V, 0.35 V below VNW, with the AZG-side switch in a VCOM well.
     - rows m1_vds and m1c_vds, figures of the pixel bench
     - done: M1 155 mV, M1C 274 mV at worst (ff_cold); 'tool:' rows (DR-2)
   * - NL-1
     - serious
     - The schematic netlist passed ``pj=22`` to the photodiode, which takes ``perim``.
     - The kit module names each device's parameters (``PARAMETERS``), and the writer uses them.
     - ``tests/test_photodiode.py`` (a ``pj`` copy is 12 to 20 times off the hand value)
     - done

Sizing of the cluster, first step
---------------------------------

VCOM moved to 0.85 V, S_AZ into a VCOM well with a dummy switched by a second inverter, C_AZ to
100 fF, MIN to 0.42/2 and the reset dummy removed. The review ran the schematic netlist with the
photodiode's series resistance set to zero.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - RV-1
     - serious
     - At 85 C the pair's offset (sigma 2.75 mV over tt_mm samples) sits across AZG's junctions
       to the VCOM well, so BUS ramps: 0.6 mV/ms with -3 mV at ss_hot; 12 of 12 sf_mm samples at sf_hot
       lost the photocurrent or carried 0.5 to 2.3 pA of dark current.
     - The load auto-zero: the offset is stored on PBIAS, held on 2 pF in the column, and AZG
       returns to VCOM (``doc/cluster.rst``).
     - review runs; ``tests/test_az_hold.py`` listed misses; 40 ss_mm and sf_mm samples of the
       pixel bench on the extracted cluster (``doc/cluster.rst``)
     - done: 40 of 40 samples pass at every corner, balance sigma 12 to 23 uV
   * - RV-2
     - serious
     - The charge left on AZG depends on the AZ pin's edge rate.
     - See TS-1.
     - TS-1
     - open
   * - RV-3
     - serious
     - S_AZ's G-side diffusion in the 0.85 V well was forward biased by G at the hot corners
       (about 150 pS on G), which lowered the loop gain: inj_eff 0.947 at ss_hot.
     - T-switch: the G-side half SAZG in a VNW well, AZX held at VCOM by SAZX.
     - pixel bench at ss_hot and sf_hot
     - done: inj_eff 0.962 to 0.983 after extraction
   * - RV-4
     - minor
     - MIN conducts during auto-zero and charges a floating INT.
     - Hold RST through auto-zero and settle.
     - the readout frame: RST high from each frame's start to 1560 us, then the 11 us reset
       (``doc/slice.rst``)
     - done. Against the frame with INT floating through the settle (INT rose to 0.74 V during
       power-up), the dark output at sf_hot fell from 0.80 V to 0.57 V above VREF, the 800 fA frame
       from 1.606 V to 1.387 V and the bend from 1.06 % to 0.33 %; frame 1's charge ratio fell
       (DR-9)

Sizing of the cluster, second step
----------------------------------

S_AZ became a T-switch (SAZ, SAZG, SAZX) and the dummy 0.42/0.75.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - TS-1
     - serious
     - The charge left on AZG still depends on the AZ pin's edge: at ss_hot a 10 ns or 20 us fall
       gave inj_eff near 0 (the balance above VNW); 300 ns to 3 us passed. A three-inverter chain did
       not remove the dependence in our runs.
     - No dummy, so every edge leaves BUS below VNW; the bench forces fine steps over the fall
       and takes its time as azfall.
     - an AZ edge sweep at ss_hot and sf_hot (``doc/slice.rst``); the hold check's edges
     - done: -0.75 to -1.11 mV from 100 ns to 2 us, every row held
   * - TS-2
     - serious
     - At 85 C the bias window is about -0.6 to +0.4 mV, and mismatch at 85 C (ss_mm seeds)
       pushed the balance out of it both ways.
     - As RV-1.
     - review runs
     - done: as RV-1
   * - TS-3
     - serious (bench)
     - With RSEL high the follower's source floats and drifts 0.12 to 0.16 V over the window at
       the cold crossings, and Mp1's gate puts tens of fA into the held INT: inj_eff 0.64 at
       sf, -40 C, 1.62 V.
     - The loop bench holds RSEL low.
     - the pixel bench
     - done: 0.982 at that crossing
   * - TS-4
     - minor
     - G rises above VNW for about 100 us after a fast precharge release, into SAZG's well.
     - SAZG's well should not be the pixel well.
     - review runs
     - open: SAZG sits in the strip's VNW well

Sizing of the cluster, third step
---------------------------------

The precharge inverter was removed (the port PRE became PREB with a slow rising edge), MIN became
0.42/1, the dummy 0.42/0.4, and the layout was redrawn against wire coupling. EX-1 came from our
own extraction before this step; the review ran the extracted cluster.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - EX-1
     - serious
     - After the first extraction of this sizing, 1.14 fF from PREB to AZG put 20 mV on BUS,
       and 0.8 fF each from PRE and PREB into BUS kicked the loop at the precharge release into the
       state with MIN off: inj_eff below 0 at tt and the cold corners. A slow PRE edge did not help,
       because the inverter squared it up again.
     - Layout redrawn with DC rails beside every quiet node and VSS shields on C_AZ (0.13 fF or less
       from any logic net); the precharge inverter removed, so the column's slow PREB edge reaches
       MPRE's gate.
     - ``signoff extract`` coupling table in ``doc/cluster.rst``; the pixel bench
     - done
   * - P3-1
     - serious
     - The balance of -1.5 to -3 mV at 85 C costs 0.93 to 1.5 pA of dark current, three to five
       times the 280 fA of the plan's INT budget; at ff, 85 C, 1.62 V the 800 fA frame would need OUT
       above the supply for 0.5 V of swing.
     - The balance moved to -0.75 to -0.97 mV (load auto-zero, one kick on 200 fF of C_AZ, loop
       gain 3300 to 3800 at 85 C).
     - dark I(INT) column of ``doc/cluster.rst``; int_dark_fa and the dark frame of the readout
       (``doc/slice.rst``)
     - done for the rows: 0.38 to 0.49 pA into the held INT at 85 C, every 85 C, 1.62 V
       crossing passes; pd_bias_hot (stretch) missed at -0.77 and -0.87 mV
   * - P3-2
     - medium
     - If PREB is released before AZ opens, the balance moves to -5.2 mV at ss_hot (2.6 pA of
       dark current).
     - Order AZ before PREB in the column's timing, or gate PREB with AZB in the cluster.
     - a bench point with the order reversed (column)
     - open (column)

The column
----------

The column's design (``doc/column.rst``) changed the plan in three places: C_F stores the OTA
offset with its far plate on VREF and C_R stays referred to VREF, VREF moved to 0.15 V, and a
park follower holds COL while no row is selected. The design went to a fresh review of the same
kind (CR rows below, filled from its report). The CL rows are our own, found while the column
bench was written.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - CL-1
     - serious
     - The plan's transfer (C_R's bottom plate moved from X to VREF, C_F reset with both plates on
       X) leaves OUT = VREF + Vos + G (V_s - V_r + Vos): the offset times 1 + G, as DR-5 found.
     - C_F's far plate sits on VREF during the sample phase, so C_F stores Vos, and C_R's bottom
       plate stays on VREF.
     - row col_dds_offset (10 mV in series with the OTA input)
     - done
   * - CL-2
     - serious
     - The park switch drawn like MRSEL, in the park follower's own well, puts its COL-side
       junction forward when COL sits above the idle follower: COL against INT bent by 0.80 % at
       ss_hot (0.31 % with row B's switch removed as well).
     - MPKS sits in a well on COL, so its junctions face COL at zero bias or reverse bias.
     - row col_linearity
     - done: 0.44 % at worst (sf_hot), 0.11 % without row B
   * - CL-3
     - medium
     - A deselected row on COL (row B of the bench, INT at VRST) has its MRSEL drain junction
       forward biased when the selected row's COL is high, at 85 C. Its floating well charges
       through it, and C_S sampled COL 0.73 mV low at ss_hot; in DC it bends COL by 0.3 %.
     - None in the column. The slice has one row; an array needs it solved in the cluster (MRSEL
       in a well of its own on COL, or a clamp on the idle follower's source).
     - rows col_shs_settle and col_linearity, with row B on COL
     - open (array)
   * - CL-4
     - medium
     - X floats through the transfer, so the transient's charge error reaches OUT about seven
       times over. At reltol 1e-4 the two runs of the DR-5 case differed by 0.52 mV at tt with
       nothing but 10 mV of offset between them, and by 0 with none.
     - The column bench runs its transients at reltol 1e-5 (0.04 mV). The slice's readout runs at
       reltol 1e-4, which is five times faster: against a run at 1e-5 its five frames' OUT moved
       by up to 0.9 mV at tt, which the dark spread (0.58 mV) holds and the other rows do not feel.
     - the column bench's control block; the readout's comparison run (``doc/slice.rst``)
     - done (column); slice at reltol 1e-4 with the comparison recorded
   * - CL-5
     - medium
     - With the first reset of the dark frame held for 2 ms and the second an 11 us pulse, the
       two reset kicks differed by 2.5 mV at tt and OUT read 13.6 mV high.
     - The readout frame gives both resets of a frame the same pulse and fall.
     - the column bench's dark frame; the slice's frame (both resets 11 us with the same 1 us
       exponential fall)
     - done

The review was given the request, the plan, the locked limits, the cluster's notes and the
column's netlist with a scratch bench, and ran its own frame decks with INT floating on the
cluster's INT devices and an ideal current for the cluster's dark current. The netlist changed
from 10 to 11 sample units while it ran. Its decks were run outside the repository and are not
committed.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - CR-1
     - serious
     - With the held-INT dark current of ``doc/cluster.rst`` (930 fA at sf_hot) on a 35.7 fF INT
       and a gain of 5, the 800 fA frame at sf_hot needs 1.71 V and clips at 1.62 V
       (dds_nonlin 7.6 %). At ff, 85 C, 1.62 V every lit frame sits at the rail (swing 0.149 V).
       The review proposed a gain near 4.25, with a window of 4.12 to 4.40.
     - Gain kept at 5.5. The extracted cluster with INT floating (``doc/column.rst``, Levels) rises
       101.6 mV in the dark and 123.7 mV more for 800 fA at sf_hot, about 0.63 pA of dark current on
       40 fF, which puts the 800 fA frame at 1.37 V, 0.18 V under the bend; from those runs the
       window is 4.7 to 6.3. If the slice's frame finds the review's dark current, the gain falls
       to about 4.3 (17 units against 2). The hot dark current itself is P3-1.
     - dds_swing and dds_nonlin in the readout transient
     - gain kept at 5.5: the readout holds every corner (sf_hot 0.33 %, 0.664 V, OUT at most
       1.387 V), and a gain of 4.3 would take ss_hot's swing (0.585 V) under 0.5 V. The 85 C,
       1.62 V crossings miss either way (P3-1)
   * - CR-2
     - serious
     - The netlist built during the review had 11 units (gain 5.5), with which the review's model
       clips at ss_hot too (dds_nonlin 9.5 %).
     - As CR-1. The figures in ``doc/column.rst`` come from the netlist that is built.
     - as CR-1
     - as CR-1
   * - CR-3
     - minor
     - Over 40 samples with a 0.5 us time step the dark output's sigma was 3.2 mV (1.8 V) and
       4.0 mV (1.62 V), all from the reset kick, which repeated only to about 1 mV; with 20 ns steps
       the two kicks agreed within 0.02 mV and the column's own share was 0.2 to 0.3 mV.
     - The column bench writes each 1 us reset fall as 50 steps, so the time step is 20 ns there.
       The slice's frame makes each fall a 1 us exponential (1 nF on RST), which bounds the step.
     - dark-frame mismatch runs of the column bench (B2-1 above); int_kick_mv over the slice's
       40 samples
     - done: the slice's kick repeats to a sigma of 0.06 mV
   * - CR-4
     - minor
     - COL against INT from 0.25 V to 0.55 V bends by 4.6 % (ss), 9.2 % (sf) and 1.8 % (ff) at
       -40 C and 1.62 V, above INT of about 0.45 V. At -40 C INT stays below 0.42 V, where it holds.
     - The bench prints the linearity to 0.45 V as well (col_nonlin_cold_pct) and the crossings
       are run at -40 C.
     - crossing runs in ``doc/column.rst``
     - done
   * - CR-5
     - minor
     - The sample and crowbar pfets (0.42/0.15) are held off only by VDD - V(TS); at ff, 85 C,
       1.62 V one leaked 9.1 pA with TS at 1.437 V, and TS fell 9.9 mV over the hold.
     - SS, SR and SC drawn 0.42/0.5. Inside the output range TS stays below 1.34 V.
     - dds_gain rows (the longer switches add 0.4 % of gain through their charge)
     - done

Third round: the slice at its limits
------------------------------------

These cases came from the steering repository's review of the landed slice (main at 9cf0830),
before the load auto-zero. The figures under status come from the ``make standin`` run named in
``doc/slice.rst`` unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R3-1
     - serious
     - The mismatch rows ran at tt only. At ss_hot and sf_hot with mismatch, 3 of 20 samples passed
       every per-sample row: six lost the photocurrent, eleven pushed the 800 fA frame past the
       column's bend, while pd_bias still passed.
     - The lock runs every mismatch row at every corner. The offset is stored on the load's gate
       (PBIAS, 2 pF in the column), so the junctions on AZG see microvolts and the hold no longer
       scales with the pair's offset (``doc/cluster.rst``).
     - the mismatch rows at every corner in ``make standin``
     - done: every sample holds every per-sample row at every corner and at 1.62 V; the
       balance's sigma is 16 and 20 uV at ss_hot and sf_hot, least inj_eff 0.978
   * - FD-1
     - serious
     - Fresh seeds 2001 to 2020 on the landed stand-in: OUT saturated in the 200 and 800 fA frames
       of 10 of 20 samples at each 85 C corner.
     - As R3-1.
     - a fresh draw, seeds 2001 to 2020 at ss_hot and sf_hot, outside CI
     - not rerun with seeds 2001 to 2020; seeds 1 to 40 at each hot corner all pass with OUT
       at most 1.28 V
   * - R3-2
     - serious
     - dark_spread at 85 C: 350 to 400 mV of OUT per mV of bias, so 2 mV of spread needs a bias
       spread of 5 to 6 uV, below the auto-zero's kT/C.
     - No limit moves. The analysis, checked by simulation, and three attempts are in
       ``doc/slice.rst`` (Dark spread at 85 C).
     - dark_spread and dark_spread_low_vdd at ss_hot and sf_hot
     - unmet at ss_hot and sf_hot after the analysis and three attempts: sigma 6.37 and
       9.39 mV over 40 samples (best 3.9 mV, attempt 3); met at tt and the cold corners (0.57
       to 0.81 mV)
   * - R3-3
     - serious
     - tt at 85 C and 1.62 V balanced at -2.12 mV, and OUT would reach 1.75 V; swing and
       nonlinearity failed at the 85 C, 1.62 V crossings.
     - The balance at 85 C moved to about -0.8 mV (one kick on twice the C_AZ, no dummy), which
       cut the dark current from about 1 pA to 0.4 pA.
     - the crossing runs in ``doc/slice.rst``
     - done: every 85 C, 1.62 V crossing passes, OUT at most 1.449 V; pd_bias_hot (0.5 mV,
       stretch) still missed at -0.77 and -0.87 mV
   * - R3-4
     - serious
     - A just-deselected lit anode couples through 0.215 fF to BUS, 0.170 fF to AZG and 0.072 fF to
       INT, so the next pixel's 200 fA frame gets 4 to 9 % extra charge.
     - A clamp on each anode (MCL1 to MCL4, pfets to VNW on SEL1B to SEL4B, the complements made
       by an inverter each in the slice); the bench's frame 5 moves the selection from pixel 1,
       lit, to pixel 2 at 200 fA.
     - own row crosstalk (1 %) at every corner and sample of the stand-in
     - done: 0.21 % at worst (``doc/slice.rst``)
   * - R3-5
     - serious (hand estimate)
     - Light on the diffusions of BUS, INT and G in the lit strip collects 3 fA or more each.
     - Not in this change; the light shield and the ring check belong to the slice's layout.
     - none yet
     - open
   * - HB-1
     - serious
     - The 85 C balance depended on how the auto-zero release was simulated and on AZ's edge:
       0.8 mV between a 200 ns and a 1 us fall at ss_hot.
     - No dummy: every fall leaves BUS below VNW. The bench forces fine steps over the release and
       takes the fall time as a parameter (azfall).
     - an AZ edge sweep (100 ns, 1 us, 2 us) at ss_hot and sf_hot, ``doc/cluster.rst``
     - done: -0.75 to -1.11 mV over the three falls at both hot corners, every row held

The load auto-zero
------------------

Our own cases from its design (LA), each found and mended with the loop part of the pixel bench on
the extracted cluster outside CI, and the cases of a fresh review of the changed hold (HR), which
was given the request, the plan and the changed notes and ran decks of its own on the landed
netlists (commit 158ee89, before LA-4 and HR-2 were mended).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - LA-1
     - serious
     - With PBIAS's capacitor returned to VDD, PBIAS rose with VDD at power-up and slewed down at
       M1's 60 nA for longer than the 50 us of auto-zero; at fs_cold the first frame started with
       BUS 75 mV under VNW and MIN off.
     - The capacitor returns to PBD, the column's diode node, which sits within the load mismatch
       of PBIAS: PBIAS settles in about 20 us.
     - bus_first_rst_mv and bus_hold of the readout at every corner
     - done
   * - LA-2
     - serious
     - With C_AZ of one plate the extracted loop had a gain of about 300: 0.16 to 0.20 fF from G to
       AZG caps it at C_AZ over that capacitance, and inj_eff fell to 0.87 to 0.91 at 85 C once the
       dark current was under 0.7 pA.
     - A second plate (CAZ2) and G's rail right of the logic rails: 0.05 fF from G to AZG.
     - inj_eff at every corner and sample
     - done
   * - LA-3
     - serious
     - With CAZ2 under the RST row line, 0.35 to 0.49 fF from RST to BUS kicked G up by 0.66 V at
       each fall of RST, and frame 1 received 0.19 to 0.28 of its charge at tt and the cold corners.
     - RST's second row line moved to the fourth slot: 0.009 fF from RST to BUS.
     - charge_ratio_f1 and dds_swing of the readout
     - done
   * - LA-4
     - serious
     - At -40 C and 1.62 V with slow pfets PBIAS sits at 0.49 V, where SAZG alone (gate at 0 V,
       well at VNW) does not conduct: G fell to 0.23 V during auto-zero and BUS balanced 32 to
       42 mV under VNW in every frame (ss and sf, -40 C, 1.62 V).
     - SAZN, an nfet in parallel with SAZG. Its drain junction also balances SAZG's leak into
       PBIAS at 85 C, so the column's separate leak match went.
     - the crossings at -40 C and 1.62 V; the reduced-supply rows at ff_cold and fs_cold
     - done
   * - HR-1
     - serious
     - PBIAS holds one offset. Two clusters on one column (as in the 2 x 2 array) at ss_mm,
       85 C, 1.62 V: 5 of 10 seeds miss inj_eff 0.95 with auto-zero on both at once, 6 of 10 with
       one after the other; the bias spans -10.3 to +0.24 mV and the dark current reaches 4.9 pA.
       One cluster alone holds.
     - Hold the load gate in each cluster (its own hold node and capacitor), with PBIAS only the
       reference. Not made here: the slice holds one cluster, and the array is a later release.
     - a loop bench with two clusters on one column, 40 samples at ss_hot and sf_hot (not built)
     - open: the slice meets its rows; ``tobpix_cluster4_array2x2`` is a layout tiling check only
   * - HR-2
     - medium
     - At fs, 85 C, 1.62 V inj_eff was 0.922: SAZG's channel (0.42/0.15) leaked from G into PBIAS,
       268 to 952 fA as G rose from 0.9 to 1.2 V, so PBIAS drifted with the light level.
     - SAZG 0.42/0.5.
     - the 85 C, 1.62 V crossings
     - done: 0.980 at fs, 85 C, 1.62 V (loop part, outside CI)
   * - HR-3
     - low
     - The loop table of the cluster notes did not match the changed netlists, and the notes gave
       G's bound against VDDPIX where SAZG's well is VNW.
     - The tables were rerun on the present netlists, and the notes give G's range against VNW.
     - ``doc/cluster.rst``
     - done


The anode clamps and the dim end
--------------------------------

Our own cases from the work on the dimmest frames (DF), each found with the pixel bench and the dim
bench (``doc/slice.rst``) on the extracted cluster outside CI, and the cases of a fresh review of
the clamps and of G's new wiring (AC), which was given the request, the plan, the earlier review
and a description of the change, and ran decks of its own on commit f1eb6d1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - DF-1
     - serious
     - In the dark G climbs logarithmically after auto-zero, since MIN's current can only fall as
       fast as it carries the charge that G's own move pushes into BUS, about C nVt / t. With
       1.0 fF from G to BUS (G's rail under C_AZ's plates) and 0.29 fF from G to INT, the dark
       frame took about 70 aC over the window from that tail alone, and frame 1 received 0.93 of
       its charge (tt).
     - G's rail on an edge track past the plates, M1C's and SAZN's drains moved clear of them, and
       MIN's G stub lifted over a met2 jog away from its INT stub: 0.21 fF to BUS, 0.15 fF to INT
       and 0.05 fF to AZG.
     - own row charge_ratio_f1; the dim bench
     - partly: 0.977 at tt and the cold corners. The tail left needs about 0.2 fF in all, which
       asks for the gain stage's output devices beside MIN; not made
   * - DF-2
     - serious
     - With the clamps' row lines, RST's line in the fourth slot ran 1.5 um above MRI4's BUS stub
       (0.010 fF). Each fall of RST kicked G up by 48 mV at tt, and the lit frames paid for its
       return: charge_ratio_f1 0.970, and 0.978 with that one capacitance taken out of the netlist.
     - In the fourth slot SEL4B, quiet in the window, takes the second line and RST the third:
       0.002 fF from RST to BUS.
     - own row charge_ratio_f1
     - done: G's jump at the fall is 25 mV
   * - DF-3
     - moderate
     - The jump left comes from MRST's own overlap. INT falls 6 mV at the reset release with every
       RST wiring capacitance taken out of the netlist, and reaches BUS through 0.14 fF from INT to
       BUS and 0.05 fF from INT to AZG, so the loop still moves G and the lit frames lose about
       25 aC against the dark frame.
     - Not made; less wiring from INT to BUS and AZG, or a reset whose release the loop follows.
     - the dim bench
     - open: 20 fA is 22 to 23 % and 50 fA 8 to 9 % under the line at 27 C and below
   * - DF-4
     - minor
     - With the clamps the starved-tail fault no longer gives a bus_hold figure: BUS drifts 3 to
       90 mV above VNW, INT stays put, and the readout refuses the run because the sampled
       difference does not grow.
     - ``tests/test_faults.py`` takes either a refused readout or bus_hold beyond 30 mV as caught.
     - the starved_tail fault
     - done
   * - AC-1
     - serious
     - G's edge track on the cluster's outer edge lay against the next cluster's photodiodes:
       0.147 fF from G to the neighbour's PD2 and 0.128 fF to PD3 and PD4 in the 2 x 2 array's
       extraction. A lit neighbour's G moves 49 to 71 mV through its window, 7 to 10 aC into the
       selected pixel's BUS.
     - TAIL, which moves little, takes the outermost track beyond G.
     - extraction of ``tobpix_cluster4_array2x2``
     - done: 0.016 fF to the neighbour's PD2, 0.001 fF to the others
   * - AC-2
     - serious
     - The dead band at the dim end stayed: at tt 20 fA was 32 % and 50 fA 12 % under the line
       through the dark frame and 200 fA on f1eb6d1 (dim bench, five corners; the hot corners
       meet their targets).
     - DF-2; the rest is DF-1 and DF-3.
     - the dim bench
     - open: 22 to 23 % and 8 to 9 % at 27 C and below
   * - AC-3
     - serious
     - With SEL2B driven from outside and late by 100 us, past PREB's release, the clamp and MRI2
       together held BUS at VNW while the loop ran on, and frame 5 rose 15 % less (tt).
     - The complements are made in the slice, as the plan asks, by one inverter a pixel on
       VDDPIX; the benches draw the same inverters from kit devices.
     - ``tests/test_slice.py`` and ``tests/test_pixel_netlist.py`` tie the benches' inverters to
       the slice's
     - done
   * - AC-4
     - moderate
     - Complements brought from outside cost four slice ports, against the plan, and four row
       lines that made the cluster 3.6 um taller.
     - The slice's ports are the plan's again. The cluster keeps its four clamp lines.
     - ``tests/test_slice.py``
     - partly: the cluster is 48.96 um tall (pitch_y, stretch, 40 um)
   * - AC-5
     - minor
     - In the selected pixel the clamp's drain junction adds about 1.3 % to the anode's conductance:
       3.16 fA against 239.6 fA of the photodiode at -0.5 mV, 85 C. No channel current and no GIDL
       (gate 0.6 V above source).
     - None needed; it is part of the 85 C dark current.
     - the hot corners of the stand-in
     - done
   * - AC-6
     - minor
     - After the track change a comment still said COL ran at the edge with the supply between it
       and C_AZ, and BUS to COL doubled to 0.061 fF (0.15 % of the 800 fA frame as COL follows INT).
     - The comment says what the edge tracks hold now. The coupling is linear in the signal.
     - ``doc/cluster.rst``
     - done
