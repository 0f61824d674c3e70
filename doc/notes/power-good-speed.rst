Power-good comparator speed and hysteresis
==========================================

The first draft of the comparator loaded its input pair with diode-connected NMOS and a cross-coupled pair of 0.9 times their size. That ratio gives extra gain but no hysteresis, because the pair latches only when the cross-coupled devices are the stronger ones. With the ratio raised to 1.1 it latched, but a VFB step of 20 mV across the threshold took 0.96 us to assert PG and 1.21 us to release it (tt, 2.0 V, schematic, an exploratory deck run outside sign-off). A ratio of 1.05 with two tail units still took 0.47 and 0.62 us.

The cause is the latch itself. Near its trip point only the difference between the input current and the cross-coupled sink charges the latch nodes, which is a few tens of nA for a 10 mV overdrive, and each node has to swing about 0.5 V across large gates before the next stage moves.

The fix is a PMOS pair with a plain NMOS mirror load and its output on the VFB side, followed by one gain stage. The hysteresis comes from a sink of 1/20 of the mirror that a switch driven by the decision node joins to the output while PG is high, so the release point sits about 6 mV below the assert point. The output node carries only the gain stage gate, so the same 20 mV step now takes 0.19 us to assert and 0.21 us to release at tt.

These figures come from the same deck at a VOUT of 1.1 V, with VFB ramped at 1.5 mV/us for the thresholds and stepped 10 mV either side of each threshold for the delays (schematic).

======== ====== ========== =========== ============ ============= ===============
Corner   Rail   Assert     Release     Assert delay Release delay Supply, PG high
======== ====== ========== =========== ============ ============= ===============
tt       1.5 V  +0.71 mV   -5.14 mV    0.19 us      0.21 us       1.51 uA
tt       2.0 V  +0.65 mV   -5.25 mV    0.19 us      0.21 us       1.55 uA
tt       3.0 V  +0.65 mV   -5.25 mV    0.19 us      0.23 us       1.55 uA
ss_cold  1.5 V  +1.04 mV   -4.69 mV    0.21 us      0.23 us       1.20 uA
ss_cold  2.0 V  +0.91 mV   -4.90 mV    0.21 us      0.24 us       1.28 uA
ss_cold  3.0 V  +0.91 mV   -4.91 mV    0.21 us      0.26 us       1.28 uA
ff_hot   1.5 V  +0.33 mV   -6.13 mV    0.17 us      0.18 us       1.93 uA
ff_hot   2.0 V  +0.30 mV   -6.19 mV    0.17 us      0.19 us       1.95 uA
ff_hot   3.0 V  +0.30 mV   -6.21 mV    0.17 us      0.21 us       1.97 uA
======== ====== ========== =========== ============ ============= ===============

Thresholds are VFB minus VTRIP. The ramp moves about 0.3 mV during the delay, so the assert point reads that much high and the release point that much low.
