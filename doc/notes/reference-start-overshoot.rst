Reference start-up overshoot
============================

VREF overshot hard when the rail rose fast. In the overstress testbench (start-up at twice the minimum drive, ff_hot, schematic) VREF reached 1.31 V at 0.4 us and settled to 0.855 V only after 2 us. The startup testbench at ss_cold (1.2 times the minimum drive) gave 1.26 V. Because the limiter compares a tap of the rail with VREF, the overshoot released the limiter's start-up hold, the rail rose to 2.92 V and the rectifier devices saw 3.29 V.

A reference-only deck reproduced it in 20 s. It holds the reference, the stand-in loads of the bias_startup testbench and the limiter on a rail that rises from 0 to 2.5 V in 0.1 us behind 2 Ohm and 200 pF (exploratory deck, schematic). VREF peaked at 1.72 V at ff_hot and 1.75 V at ss_cold, about 90% above its final value.

Cause
-----

The start-up pull-down sank about 6 uA from pgate through its 120 um rhigh return, and it was released only when ngate and vbn were both up. ngate carries about 400 um2 of gate (mn1, mn2, mn6 and the release device) and charges from one mirror branch, so it lags the PMOS mirror. In the fast deck at ff_hot VREF was already 1.53 V at 0.20 us while ngate was still 0.55 V, below its final 0.58 V. The start node fell only at 0.21 us. By then pgate sat 0.3 V below its final value, and the mirror took about 1 us to recover, which is the slow tail of VREF.

Fix
---

Both series release devices now take vbn, the mirrored core current in a diode and resistor. vbn follows the mirror within a few tens of nanoseconds, and it is at 0 V whenever the core carries no current, so the zero-current state stays removed. The pull-down return is 150 um instead of 120 um, which limits how far pgate is driven before the release.

The release on vbn comes earlier in the start, at roughly two thirds of the final core current. The core then regenerates the rest on its own, which is slow near 1.5 V at ss_cold. A weaker pull-down cuts the overshoot further but makes the whole start slower there. The results below show the trade (whole macro, exploratory copy of the start-up deck, schematic).

=============================== ====================== =======================
Start-up leg                    Device max, ff_hot 2x  startup_time, ss_cold
=============================== ====================== =======================
ngate and vbn release, 120 um   3.27 V                 4.55 us
vbn release, 120 um             3.06 V                 4.35 us
vbn release, 150 um             3.01 V                 4.55 us
vbn release, 180 um             2.98 V                 5.36 us
vbn release, 300 um             2.93 V                 5.99 us
=============================== ====================== =======================

The 150 um return is kept together with the limiter change of the note on the limiter at twice the drive. With that pair the overstress testbench (``signoff sim signoff/quarel.toml overstress --corner ff_hot``, schematic) gives 2.93 V on the devices and a rail peak of 2.52 V.

Note that startup_time at ss_cold is set mostly by the regulator. In every row above, VREF and VSET have settled when VOUT starts to rise. VOUT then overshoots by 4 to 5%, the pass device stays off while the 10 uA load discharges the 100 pF, and VOUT falls to about 1.00 V before the loop recovers. Whether power good drops during that dip decides whether the figure is near 4.4 us or above 5 us. The startup testbench in sign-off (``signoff sim signoff/quarel.toml startup --corner ss_cold``, with the rectifier and the regulator core taken from their layouts) gives 5.99 us, because VOUT is still 4.1% low after 6 us, so startup_time at ss_cold stays open on the regulator side.

The settled VREF does not move, because the start-up leg is off once the core runs. The bias_startup testbench (``signoff sim signoff/quarel.toml bias_startup --corner C``, schematic) gives the figures below. The step run now needs more time at ss_cold on a 1.5 V rail, for the reason given above.

======== ====== ======== ==============
Corner   Rail   VREF     VREF settles
======== ====== ======== ==============
tt       1.5 V  0.8926   2.88 us
tt       3.0 V  0.8928   1.29 us
ss_cold  1.5 V  0.9290   3.55 us
ss_cold  3.0 V  0.9291   2.56 us
ff_hot   1.5 V  0.8565   2.42 us
ff_hot   3.0 V  0.8574   1.87 us
======== ====== ======== ==============

Other attempts
--------------

The following changes were tried in the fast deck and dropped:

- A release gated by nbn, the resistor node below the vbn diode, never released fully, and VREF settled 15% high.
- Returning the pull-down into ngate instead of VSS left the reference at VREF = 0.28 V on a 1.5 V rail at ss_cold.
- Narrow, long release devices (4/2 um and 2/4 um) released later and overshot by 55% to 110% on the fast rail.

Outcome
-------

The change was not kept. With the rectifier and the regulator core taken from their layouts, ``signoff sim signoff/quarel.toml startup --corner ss_cold`` gives 5.99 us with the vbn release and 2.61 us (overshoot 8.2%) with the original leg released on ngate and vbn in series, so the original start-up leg and the original limiter stand, and device_voltage_overdrive stays open with the figures of the previous CI run. The trade between the two rows in the table above is the first attempt at that row recorded here; the start-up overshoot of VREF remains its cause at tt and ff_hot, and review case C2 adds a second cause at ss_cold.
