Settling of the received-power sweep
====================================

The first run of ``make sweeps`` recorded no point at ss_cold. Every load failed its first point, at 0.7 times the minimum drive, with 1.7 to 2.7 mV of rail drift across the 0.3 us window, against the 1 mV that the efficiency code allows. Its model runs also stepped with the gear method at 0.1 ns, which the model bench had already found to lose about 4% of the rail to integration error in the tank of Q 40.

Cause
-----

At light load the rail settles slowly. Four successive runs of 3 us at ss_cold, 10 uA and 0.7 times the minimum drive, each started from the last rail, ended at 1.210, 1.252, 1.260 and 1.261 V, and each still rose by about 2 mV across its window. The time constant estimated from the 200 pF reservoir and the slope of the switches' turn-on near 20 uA is about 1.5 us, and each restart begins the link's envelope again from zero. At 0.5 mA and 0.7 times the minimum drive the rail also collapses below VOUT, because the ideal load sink then draws more than the link delivers, so the efficiency code rejects the point. The sweep stopped a load at its first failure, so one unsettled point lost the whole sweep.

Fix
---

Each model point now runs for 8 us with the trapezoidal rule at 0.02 ns, as the model bench does, and is rerun from its last rail at most three times. A failed point is recorded and the sweep goes on, stopping a load only after four failures in a row. The sweep starts at 0.9 times the minimum drive. The next run recorded 75 points and no failure (doc/sweeps.rst).
