Regulator dip after start-up
============================

At carrier onset with 1.2 times the minimum drive and 10 uA, power good asserted at 2.5 us and dropped out again at 3.7 us, when VOUT sagged to 0.99 V. It was asserted for good only at 4.4 us (tt, code 8, whole macro, exploratory copy of the start-up deck, schematic).

The hold-off lets go of the pass gate only when VSET is already near its final value, so the amplifier sees the whole output error at once. The gate falls at the full mirror current of about 1 uA into roughly 0.15 pF, much faster than the Miller capacitor (about 1 pF) can react, and VOUT then rises at about 1.9 V/us. The mirror can carry only about 1 V/us through the Miller capacitor, so the rest of the capacitor current lifts the common-gate source (CGS) from its normal 0.26 V to 0.83 V, and the common-gate device turns off. Once VOUT nears its target, nothing pulls the pass gate down any more, the pull-up takes it to VRECT, and VOUT falls at the load current until the mirror has discharged CGS through the Miller capacitor, which took about 1 us.

A diode-connected sg13_hv NMOS now clamps CGS. It stops CGS near 0.58 V in the same run, so the gate is pulled back within about 0.3 us and VOUT sags only to 1.03 V, still above the power-good threshold. At the normal CGS level of 0.26 V the diode is far below its threshold and does not take part in regulation. The READY capacitor was also reduced from 10 um to 7 um square, which releases the pass gate about 0.1 us earlier. The same run then reached the 8% band with power good asserted at 2.35 us, with no drop-out and 3.7% of overshoot.

The start-up bench then gives (schematic, code of each corner, 1.2 times the committed minimum drive):

========  ===============  =============
Corner    Start-up time    Overshoot
========  ===============  =============
tt        2.13 us          9.2%
ss_cold   3.82 us          5.5%
ff_hot    2.08 us          13.5%
========  ===============  =============

The overshoot is above 5% at every corner and is not yet fixed. With an earlier reference that started more slowly, the same regulator gave 3.7% at tt and 3.9% at ff_hot in the exploratory deck, so the earlier release and the lag of the feedback tap (see below) are the likely cause.

The clamp level follows the NMOS threshold, so it is highest at ss_cold. With an earlier, slower-starting reference the exploratory deck still showed a drop-out there: CGS stopped at 0.65 V, VOUT sagged to 0.98 V, and power good was asserted for good only at 5.0 us (ss_cold, schematic). A clamp four times wider gained only 0.1 us there and moved VOUT by +1.1% at ff_hot through its leakage at the normal CGS level, against +0.3% for the chosen size (operating point, 1.5 and 3.0 V).

Other fixes that were tried
---------------------------

Each of these was run in the same exploratory deck at tt and dropped.

- An extra CGS sink of 0.5 to 2 uA while FB is below the window gave 15% to 37% of overshoot, because the pass gate fell even faster.
- A slope brake (a capacitor from VOUT into a diode mirror that pulls the gate up) had no effect below about 2 V/us, and the output stalled at 0.97 V.

Note that the feedback tap itself lags a fast VOUT ramp by about 0.1 us (0.07 V at FB during a 1.8 V/us ramp). Any fix that makes VOUT slew faster than about 1 V/us therefore overshoots.

The table above predates the minimum drive found on the extracted rectifier, at which the dip came back at ss_cold (5.5 us). The start-up aids switched by SLOW that mend it are described in the note on regulator start-up at ss_cold.
