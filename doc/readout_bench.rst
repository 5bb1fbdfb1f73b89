Readout bench
=============

The readout bench (``pixel``) is not written yet, so every ``spec`` row of
``signoff/tobpix_sky130.limits.toml`` is open under ``tobpix_sky130:spec:*``. This page holds the
rules that its design already has to meet.

C_AZ is open at DC, so no operating point of the slice has a closed loop: with AZ open M1's gate
floats, with AZ closed G follows M1's gate, and with PRE on BUS is forced to VNW. The bench
therefore takes pd_bias_mv, inj_eff and leak_pct from a transient. Each point auto-zeroes with
PRE and AZ, releases both, holds INT at the bottom or top of its range from the bench, lets the
loop settle, and reads BUS minus VNW and the current into INT. It reads them again at the end of
a full 6.5 ms window, because the auto-zero node drifts over the frame at the hot corners
(``doc/az_hold.rst``). No bench element is placed across C_AZ, since that would hide the switch
charge and the droop that the real frame has.

Every deck sets gmin and abstol at or below 1e-18, runs one ngspice thread in a folder of its
own, and uses the netlist with the drawn source and drain diffusion (schematic) or the extracted
one (signoff).
