Design review
=============

Before design work the plan went to reviews that had no part in writing it, each given only the
requirements and the plan and asked to break it with worked cases (DR-1 to DR-11). A second
reading of the plan sent cases R2-1 and R2-2. The first drawing of the auto-zero switch, in a
well tied to G, went to a review of the same kind with short ngspice runs, and the G well was
dropped (AZ-1 to AZ-5). Each row gives the failing case as found, the fix or the reason for
none, what covers it, and where it stands.

The status names the work that brings a missing test: *sizing* is the cluster's sizing by
simulation with its DC loop bench, *column* the column and slice schematic, *bench* the pixel
readout bench, *SG13G2* the second kit.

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
     - ``test_four_photodiodes_of_the_hand_area``; the diode's capacitance and -30 mV current
       against hand values (sizing)
     - topology and drawing done; unit test open (sizing)
   * - DR-2
     - serious
     - The kit photodiode's series resistance makes the matrix ill-conditioned at femtoamperes,
       and a current-driven diode alone failed every operating-point method.
     - Every bench must converge with the kit model as signoff supplies it, or a 'tool:' row
       stands.
     - convergence test of the cluster at every corner (sizing)
     - open (sizing)
   * - DR-3
     - serious
     - Lit, deselected pixels leaked 797 fA into BUS through 0.42/0.15 select switches at tt and
       1.62 V.
     - MRI1 to MRI4 are 0.42/1.
     - ``test_netlist_sizes_of_the_plan``; DC point with three lit deselected pixels, at most
       2 fA (sizing)
     - size done; leak test open (sizing)
   * - DR-4
     - serious
     - Two large reset nfets kicked INT to -0.2 V and then pulled it up by 334 fA in the dark.
     - One nfet 0.42/1 to the rail VRST with a half-size dummy on INT, C_INT a MiM of 32 fF.
     - ``test_netlist_follows_the_topology``; reset-release transient and the reset leak over the
       INT range (sizing)
     - topology done; transient open (sizing). See AZ-5: the plan's leak figures lack junction
       areas.
   * - DR-5
     - serious
     - The DDS stage multiplied the OTA offset by 1 + G, giving about 12 mV of dark spread.
     - Both samples taken with bottom plates on the OTA input while it sits at unity gain.
     - dark_spread and the 10 mV offset test (column)
     - not built yet (column)
   * - DR-6
     - serious
     - The follower needs 0.8 to 1.1 V between INT and COL, and at ss_hot and 1.62 V the INT
       ceiling was 0.30 V against 0.37 V needed.
     - Levels rebuilt from simulated Vsg, MP1 wide (4/0.5) in a well tied to its source.
     - COL against INT sweep and SHS settling (column)
     - follower drawn; sweep open (column)
   * - DR-7
     - serious
     - Capacitor corners spread the swing by about 20 %, to 0.47 V at tt.
     - Larger C_INT and a DDS gain near 5.
     - dds_swing at ss_hot and ff_cold (bench)
     - not built yet (bench)
   * - DR-8
     - serious
     - In the dark the loop has a second equilibrium with BUS far below VNW.
     - MPRE (pfet 0.42/0.5 from VNW) precharges BUS every frame, and the bench fails a run with
       G at a rail.
     - power-up transient at ff_cold and tt (sizing)
     - device drawn; transient open (sizing)
   * - DR-9
     - serious
     - After a dark frame, G's charge comes out of BUS through the Miller capacitance and frame 1
       received 0.877 of its charge.
     - M1 is cascoded (M1C), and a measured settle of 1.5 ms or more precedes RST.
     - dark-to-200 fA step, at least 0.99 of the charge (sizing)
     - cascode drawn; transient open (sizing)
   * - DR-10
     - serious
     - A tail cut to a tenth passed every bias row, and the nominal design had only 55 mV of Vds
       on M1 at ff_cold.
     - The starved_tail fault cuts the tail to 1/1000 or less, and M1 keeps 150 mV of Vds.
     - Vds margin at every corner (sizing); starved_tail fault (column)
     - open (sizing, column)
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
     - the pixel bench (bench), under the pending row ``tobpix_sky130:spec:*``
     - not built yet (bench)
   * - R2-2
     - serious
     - M1's gate floats on C_AZ for 8 ms. An nfet S_AZ at 85 C leaks far more than the 3 fA that
       0.5 mV allows.
     - S_AZ and its dummy are pfets in the VNW well, resized to 0.84/0.3 and 0.42/0.15. With no
       pair offset the hold bench gives 0.509 mV at ss_hot and 0.029 mV at sf_hot; with a 2.5 mV
       offset 2.64 mV and 2.16 mV.
     - ``tests/test_az_hold.py`` (listed misses at ss_hot and sf_hot), ``doc/az_hold.rst``
     - still open (sizing)

Review of the auto-zero switch well
-----------------------------------

The first drawing put S_AZ and its dummy in an N-well tied to G. The review ran device-level
decks and a loop deck with a stand-in gain stage on the kit models.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 18 10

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
     - ``tests/test_az_hold.py`` (2.5 mV offset, listed misses); mismatch at 85 C (sizing)
     - open (sizing)
   * - AZ-4
     - serious
     - A 0.42/0.25 dummy on a 0.42/0.5 switch over-cancels by about two times, giving +1.3 to
       +3.2 mV referred to BUS.
     - SAZ 0.84/0.3 with SAZD 0.42/0.15: the hold bench's kick is -1.02 to +0.04 mV over the
       corners. No sizing cancels it at every corner.
     - kick column of ``doc/az_hold.rst``; a residue row in the loop bench (sizing)
     - reduced; open (sizing)
   * - AZ-5
     - serious
     - With drawn diffusion an nfet switch and dummy leak 854 fA from AZG at ss_hot, and an nfet
       0.42/1 about 230 fA at 85 C, not the 36 fA of the plan's table. Without ``ad``, ``as``,
       ``pd`` and ``ps`` the kit model reads a flat 10 fA at every temperature.
     - The schematic netlist writes the drawn diffusion of every transistor. The reset device's
       leak (DR-4) must be judged with it.
     - ``test_netlist_sizes_of_the_plan`` (hand values of ``ad`` to ``ps``); reset leak (sizing)
     - netlist fixed; reset leak open (sizing)
