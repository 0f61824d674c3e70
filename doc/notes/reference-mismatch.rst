Reference mismatch
==================

The random error of VREF exceeded its share of the output error budget. The accuracy budget of the architecture allows 2.4% at 3 sigma for the beta multiplier. An operating-point replay of the reference alone with its stand-in loads (tt, 3.0 V, 30 mismatch seeds, op only, schematic) gave a sigma of 8.94 mV on a mean of 0.895 V, so 3.00% at 3 sigma.

Cause
-----

The PMOS mirror had been cut to 25 um2 per core device to speed up the start-up. Enlarging one group of devices at a time in the same replay showed that the core PMOS pair carries most of the error. With the pair at 100 um2 per device the 3 sigma fell to 1.96%, while a larger output device (2.92%), a larger diode below VREF (2.99%) and a four times larger NMOS pair (2.54%) helped less.

Fix
---

Every device of the PMOS mirror moved from a 2.5 um to a 4 um length at the same W/L, which gives 64 um2 per core device. The output and cascode-bias devices share the length, because a shorter output device shifts the mirror ratio (VREF rose by 24 mV in a trial with only the pair lengthened). The larger gate load on pgate damps the overshoot of the start-up kick, so the slowest corner became faster.

=========================== =============== ===============
Replay, tt, op only         25 um2 pair     64 um2 pair
=========================== =============== ===============
3 sigma of VREF, 3.0 V      3.00%           2.12%
3 sigma of VREF, 1.5 V      2.93%           1.93%
=========================== =============== ===============

At 1.5 V only the seeds that converge without hints are counted (19 and 21 of 30). With 30 seeds the sigma itself is known to about 13%.
