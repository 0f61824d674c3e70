Power good during a carrier gap
===============================

Power good has two conditions. The comparator of VFB against VTRIP asserts PG at 95% of the trimmed output, as before. A headroom detector pulls the comparator's decision node low whenever VRECT is below 1.3 times VOUT, which is about 0.33 V of headroom at 1.1 V. Both work from the ports that the cell already had, so the port list of power_good is unchanged.

The detector compares a tap at 10/13 of VRECT with a filtered copy of VOUT on an NMOS pair. The tap is a string of 13 equal rhigh units of 408 kOhm with matched speed-up capacitors, so it follows a falling rail within 7 mV. The VOUT copy passes a 4 MOhm and 1 pF filter (4 us), so that a fast rise of VOUT after a load release is not read as lost headroom. When VOUT sags, the filter only makes the detector trip earlier. The pair carries 2 uA from a PBIAS unit mirrored up by four, and a second stage turns its output into a flag that drives an NMOS on the decision node. A sink of about 15 nA lowers the tap while the flag is set, which gives 15 to 20 mV of hysteresis on VRECT. Without bias the flag stays high, so PG is also held low before the reference has started.

The thresholds below come from slow ramps of a DC rail (20 mV/us down from 2.0 V and back, 0.5 mA, exploratory deck run outside sign-off, schematic power good with the extracted regulator core).

========  ================  ===================  =============
Corner    Trip, VRECT/VOUT  Release, VRECT/VOUT  Trip at VRECT
========  ================  ===================  =============
tt        1.302             1.313                1.423 V
ss_cold   1.303             1.313                1.420 V
ff_hot    1.302             1.314                1.427 V
========  ================  ===================  =============

Note that PG is therefore low on any rail below about 1.43 V, even where VOUT still regulates. That is below the specified 1.5 V, but it includes the slow dies at minimum drive that the crossings record shows settling at 1.38 to 1.42 V.

What was seen
-------------

``signoff sim signoff/quarel.toml carrier_gap --corner tt --at gap=1u --at iload=500u -j 1`` printed pg_wrong = 1 (extracted rectifier and regulator core, schematic power good). The same bench also gave 1 at ss_cold and ff_hot. In an exploratory copy of the tt run that saves internal nodes, VOUT passed 0.99 V at 1.869 us, 369 ns after the carrier stopped, and PG fell below 0.5 V only at 2.155 us, when VOUT itself was near 0.5 V.

Cause
-----

When the carrier stops at 0.5 mA, the reservoir drains at 2.5 V/us. VOUT stays within 6% until the pass device runs out of headroom near 1.25 V rectified, and from there it falls with the rail, from 1.03 V to 0.99 V in about 45 ns. The comparator needs about 0.2 us to release, so it cannot act within that time. A faster comparator would not help either. Below about 1.45 V rectified the reference loses headroom during the ramp, and VTRIP sags with it (0.40 V at 1.45 V and 0.35 V at 1.17 V in the same run, against 0.425 V). VFB stayed above VTRIP until VOUT was down to about 0.85 V. Because PG is supplied from VOUT, it then only fell with VOUT.

Fix
---

Headroom gives an earlier warning than the output itself. In the carrier-gap testbench VRECT falls through 1.3 times VOUT 70 to 95 ns before VOUT is 10% low. At 1.5 V and 0.5 mA the ratio is 1.37 at ss_cold (VOUT 1.096 V), and the highest VOUT of 30 mismatch samples (1.138 V) still leaves 1.32, so PG stays asserted in every regulation operating point.

A carrier-loss detector on RFP and RFN was considered and not built. It would need the RF pins in power_good, PG would never assert in the DC testbenches, which have no carrier, and it would drop PG in every gap, also at light load, where VOUT holds for the whole 10 us.

Attempts
--------

Every attempt below was judged first on a DC rail that falls at 2.5 V/us from 2.0 V with 0.5 mA on VOUT, with the supply core built as in the load-step testbench (exploratory deck run outside sign-off, schematic power good, extracted regulator core). The margin is the time from PG below 0.5 V to VOUT below 0.99 V. The circuit without a detector gave pg_wrong = 1 at all three corners, with PG falling 215 ns after VOUT at tt.

===  ==========================================================  ===============================================
No.  Circuit                                                     Result
===  ==========================================================  ===============================================
1    Tap at 7/9 of VRECT, no speed-up capacitors, 0.5 uA tail    The tap lagged the rail by 80 mV, pg_wrong 1.
2    As 1, with speed-up capacitors                              pg_wrong 0, margin 20 ns at tt.
3    Tap at 10/13, 1 uA tail, 4 by 1 um pair                     Margin 50 ns at tt and 31 ns at ss_cold.
4    As 3, with hysteresis and wire loads                        Margin 41 ns at tt and 21 ns at ss_cold. Seven
                                                                 of 12 regulation points stopped with
                                                                 "source stepping failed".
5    As 4, 2 uA tail, 2 by 1 um mirror, operating-point hints    Margin 49, 30 and 59 ns at tt, ss_cold and
                                                                 ff_hot. Every point converges. PG fell for
                                                                 1.1 us (tt) and 1.2 us (ss_cold) after a load
                                                                 release at 1.5 V.
6    As 5, with the VOUT filter                                  Margin 80, 63 and 89 ns. PG stays asserted
                                                                 through the load release at every corner.
===  ==========================================================  ===============================================

Attempt 4 failed to converge because the new nodes had no hints. The shared nodeset file now hints every detector node, fitted over tt, ss_cold and ff_hot at 1.5, 2.0 and 3.0 V within about 30 mV, as the note Operating points in mismatch samples requires for every node of the supply. A 1 by 2 um mirror was 4 ns faster at ss_cold, but it left the tap-side input only 70 mV of Vds at 1.5 V.

The load release of attempt 5 was a step from 0.5 mA to 10 uA with a 10 ns edge on a 1.5 V rail, which lifts VOUT to 1.37 V (tt) and 1.41 V (ss_cold), as the note Regulator load release describes. The unfiltered detector read that as a rail 1.09 times VOUT.

On the carrier-gap testbench itself (exploratory copies of the 1 us gap at 0.5 mA that save internal nodes, extracted rectifier and regulator core), the final circuit pulls PG low 88 ns (tt), 73 ns (ss_cold) and 98 ns (ff_hot) before VOUT is 10% low.

Results
-------

All figures are from the extracted rectifier and regulator core with schematic limiter, reference, trim divider and power good. Before is the circuit without the detector.

=========================  ==========================  ==========  ================  ====
Row                        Point                       Before      After             Run
=========================  ==========================  ==========  ================  ====
carrier_gap_power_good     tt, 1 us, 0.5 mA            1           0                 A, B
carrier_gap_power_good     tt, 10 us 0.5 mA, 10 uA     not run     0                 B
carrier_gap_power_good     ss_cold, 1 us, 0.5 mA       1           0                 C
carrier_gap_power_good     ff_hot, 1 us, 0.5 mA        1           0                 C
carrier_gap_error          tt, 1 us, 0.5 mA            -0.26%      -0.28%            A, B
carrier_gap_error          tt, other three points      not run     -0.16 to +0.24%   B
carrier_gap_error          ss_cold, 1 us, 0.5 mA       -3.35%      -3.52%            C
carrier_gap_error          ff_hot, 1 us, 0.5 mA        +0.64%      +0.63%            C
power_good_asserted        12 points a corner          1           1                 D
output_accuracy            worst of 36 points          -0.36%      -0.36%            D
quiescent_current          tt, 2.0 V                   11.01 uA    13.96 uA          E
startup_time               tt                          4.05 us     4.10 us           F
startup_time               ss_cold                     5.45 us     5.50 us           F
=========================  ==========================  ==========  ================  ====

The runs are these:

- A: ``signoff sim signoff/quarel.toml carrier_gap --corner tt --at gap=1u --at iload=500u -j 1``
- B: ``signoff sim signoff/quarel.toml carrier_gap --corner tt --at gap=1u,10u --at iload=10u,500u -j 2``
- C: ``signoff sim signoff/quarel.toml carrier_gap --corner ss_cold,ff_hot --at gap=1u --at iload=500u -j 2``
- D: ``signoff sim signoff/quarel.toml regulation --corner tt,ss_cold,ff_hot --samples 0``
- E: ``signoff sim signoff/quarel.toml quiescent --corner tt``
- F: ``signoff sim signoff/quarel.toml startup --corner tt``, and the same with ``--corner ss_cold``

PG was also asserted in all 30 mismatch samples at 1.5 V and 0.5 mA at each of tt, ss_cold and ff_hot (``signoff sim signoff/quarel.toml regulation --corner tt,ss_cold,ff_hot --samples 30 --at vdd=1.5 --at iload=500u``).

The detector adds about 2.9 uA of quiescent current: 2 uA of tail, 0.5 uA of bias and 0.38 uA in the divider at 2.0 V. startup_time at ss_cold already missed before the change. An exploratory copy of that run, made before the VOUT filter was added (which left the figure at 5.50 us), shows that the flag is clear from 1.9 us on, while VOUT dips to 0.945 V at 4.0 us and VFB passes VTRIP only near 5.2 us, so the detector does not hold PG low at the end of start-up. The 50 ns difference from the circuit without a detector was not traced further.

Outcome
-------

The detector was withdrawn from the present version. In the CI run of commit 21919e5 on a clean clone, two mismatch samples at ss_cold (26 and 29) gave VOUT about 4.7% high at 1.5 V, where VRECT over VOUT is 1.30, right at the detector's trip point, and their regulation operating points fell back to a transient operating point, so output_accuracy_mismatch had no value there. The same run gave pg_wrong = 1 in the 10 uA gaps, with the lower limiter threshold of the note on the limiter at twice the minimum drive also in place. A trip ratio near 1.22, which leaves room for an output 8% high at 1.5 V, and hints that hold on both sides of the trip, are the next step. carrier_gap_power_good stays in signoff/pending.
