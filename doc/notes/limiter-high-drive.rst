Rail limiter at twice the minimum drive
=======================================

With the minimum drive found on the extracted rectifier, the overstress testbench (twice the minimum drive, 10 uA, from carrier onset) gave 3.15 V (tt), 3.09 V (ss_cold) and 3.26 V (ff_hot) on the rectifier devices, against the 3.0 V of device_voltage_overdrive (``signoff run signoff/quarel.toml``, extracted rectifier and regulator core, schematic limiter).

Cause
-----

Two things added up. The limiter held the rail near 2.55 V (2.60 V at ss_cold), and the rectifier's devices see the rail plus their conduction drop, about 0.45 V at that drive. At start-up VREF overshoots to about 1.0 V for its first microsecond, and the comparator's prompt pull-down read that as a low rail, let go of the shunt gate and let the rail run to about 2.9 V.

Fix
---

The sense divider now takes 0.256 of the rail instead of 0.234, which puts the threshold near 2.33 V (2.28 to 2.40 V over the corners), so that the rail plus the conduction drop stays near 2.8 V. The regulator needs no more than 1.5 V, and the limiter still draws no current at 2.0 V. The pull-down mirror sees its input through about 0.4 us of RC (rhigh and cap_cmim), so a rising pull-down current needs about a microsecond to take hold and the start-up overshoot of VREF passes before it does. The DC balance of the mirrors, and so the threshold, does not change. The upper speed-up capacitor grew from 14 to 15 um square, to keep the tap at its threshold share during a fast rail step.

Results
-------

``signoff sim signoff/quarel.toml overstress --corner C -j 1``, extracted rectifier and regulator core:

========  ==============  ==============  ============
Corner    Device max      Settled rail    Rail peak
========  ==============  ==============  ============
tt        2.77 V          2.34 V          2.36 V
ss_cold   2.79 V          2.37 V          2.39 V
ff_hot    2.79 V          2.30 V          2.37 V
========  ==============  ==============  ============

At 1.2 times the minimum drive and 10 uA the rail now settles at the limiter, 2.35 V at ss_cold, where the shunt carries about 94 uA. Review cases C1 (load release on the link) and C7 (carrier return at twice the drive) were not rerun with this limiter.

Outcome
-------

This limiter was withdrawn from the present version. In the CI run of commit 21919e5 on a clean clone, which had this limiter and the power-good headroom detector of the note on power good during a carrier gap, the carrier-gap testbench gave pg_wrong = 1 in the 10 uA gaps (tt at 1 us and 10 us, ss_cold at 1 us), which had given 0 before both changes. The cause was not traced before the version closed, so both changes were taken out together, and device_voltage_overdrive stays in signoff/pending. With the attempts in the notes on the reference start-up overshoot and on the limiter overdrive, this is the third recorded attempt at the row.
