Regulator recovery after a load release
=======================================

After a load release the pass device is off and only the 10 uA load drains the 100 pF output. The overshoot window detector then drives a discharge switch (xmdis) in series with a source mirrored from the common-gate bias (xmdisc), which pulls VOUT down while FB stays more than about 40 mV above VSET. The window output SHIGH is charged only by the part of the two-unit tail that its sink does not take, at most 5/16 of the tail, which is about 0.25 uA at ss_cold. The discharge therefore starts only once SHIGH has climbed to the switch threshold, and the capacitance of SHIGH sets that delay.

Symptom
-------

With the drawn core, the load-step bench missed load_step_error at ss_cold and 1.5 V with 8.98% (extracted core, ``signoff sim signoff/quarel.toml load_step --corner ss_cold --at vdd=1.5 -j 1``). VOUT peaked at 1.41 V 0.2 us after the 0.5 mA to 10 uA edge and was still at 1.199 V 1 us after it. The schematic core gave -2.69% in the same run with ``--schematic``.

Cause
-----

The same edge took SHIGH to 0.72 V within 0.2 us on the schematic, but only to 0.25 V on the extracted core, so the discharge started about 0.5 us after the edge, when VOUT had already peaked. The extraction put 95 fF of wiring on SHIGH, of which 25 fF went to VSS, 19 fF to SREF and 17 fF to VOUT. Its tracks in both sink rows, in the discharge row and in the window pair row each ran across the cell to a trunk at the right edge. Removing only that wiring from the extracted netlist restored the schematic timing.

Fix
---

The layout and the circuit were changed as follows.

* The sink rows are placed between the input pair and the window pair, and the discharge switch and its source end the upper sink row.
* SHIGH and SLOW are joined by a Metal3 line of their own at the left edge of the cell, so their tracks end at their last pin. The wiring on SHIGH fell from 95 fF to 55 fF.
* The switch is halved to 10 um in two fingers, which halves its gate load.
* The discharge source is 1.5 times wider (15 um in three fingers). With SHIGH at the top of its swing it draws 44 uA at ss_cold, 50 uA at tt (both 1.5 V) and 56 uA at ff_hot and 3.0 V (operating point, schematic). The window lets go slowly, so the stronger discharge carries VOUT a little below its target. The lowest VOUT after the release is 1.066 V, at ss_cold and 1.5 V.
* Each sink and reference finger is 2 um by 4 um instead of 1 um by 2 um. The 11/16 current ratio multiplies a sink's current error about threefold at the trip point, so the larger area halves the spread of the trip. It also loads SREF four times as much, so at start-up SREF comes up about 0.3 us later than the tail, and the discharge draws current for about 0.6 us while VOUT is still below 0.7 V (ss_cold).

Results
-------

The load-step figures come from ``signoff sim signoff/quarel.toml load_step --corner C -j 2`` with the extracted core. The error is the worst output error from 1 us after each edge, against 1.1 V.

========  ======  ===============  ==============
Corner    Rail    Before           After
========  ======  ===============  ==============
tt        1.5 V   3.83%            -2.44%
tt        3.0 V   3.48%            2.39%
ss_cold   1.5 V   8.98%            -3.12%
ss_cold   3.0 V   7.15%            -2.93%
ff_hot    1.5 V   4.92%            1.91%
ff_hot    3.0 V   5.16%            2.30%
========  ======  ===============  ==============

The window trip was compared with the amplifier offset in an exploratory deck outside sign-off. It holds VOUT at 1.1 V, drives FB from VSET plus a swept offset, and takes the regulation point where the pass current equals the 10 uA load and the trip where the discharge reaches 1 uA (tt, mismatch seeds 1 to 100, of which 96 to 100 converged, schematic core, reference and divider). The margin is the trip minus the regulation point of each sample.

=======================  ==============  ==============
Figure (tt)              Before          After
=======================  ==============  ==============
Trip, mean               38.9 mV         38.6 mV
Trip, sigma              9.2 mV          4.7 mV
Amplifier offset, sigma  6.9 mV          6.9 mV
Margin, mean - 3 sigma   3.9 mV          13.3 mV
Margin, worst sample     10.7 mV         21.1 mV
=======================  ==============  ==============

These are the 1.5 V figures. At 3.0 V the margin is 3.9 mV before and 13.0 mV after (mean - 3 sigma).

The other rows on the extracted core moved little. The regulation and line benches give the same figures as before to five digits. The lowest phase margin over both rails and loads (``signoff sim signoff/quarel.toml loop --corner C --samples 0 -j 2``) is 74.9 deg at tt, 78.2 deg at ss_cold and 69.5 deg at ff_hot, against 75.2, 78.4 and 69.9 deg before. The drawn cell grew from 131.8 x 207.9 um to 146.5 x 213.9 um, and ``signoff run signoff/regulator_core.toml -j 2`` passes with DRC, LVS and its phase margin row.

The start-up bench (``signoff sim signoff/quarel.toml startup --corner C``) gives 5.49 us at ss_cold with this change and 5.45 us without it, so startup_time misses at that corner either way. At tt it gives 2.59 us with the change and 4.05 us without it. In all four runs VOUT dips after the first ramp, as described in Regulator dip after start-up. The tt figures differ only because power good asserted on the first peak in one run and only after the dip in the other, so they do not measure this change.
