Regulator start-up at ss_cold
=============================

Once the minimum drive was found on the extracted rectifier, the start-up bench gave 5.45 to 5.51 us at ss_cold (limit 5 us), 4.04 us at tt and 2.22 us at ff_hot (extracted cells, 1.2 times the minimum drive, 10 uA). It had given 2.61 us at ss_cold before.

The cause is the dip described in the note on the regulator dip after start-up. The hold-off releases the pass gate with VSET near its final value, VOUT ramps fast, the Miller capacitor lifts CGS and the common-gate device turns off. The CGS clamp limits the lift, but with the new drive the ramp at ss_cold is fast enough that the common-gate device still turns off. The pass gate then runs up towards VRECT, VOUT sags below the power-good threshold, and power good is asserted for good only after the loop recovers, near 5.2 us.

Fix
---

Two aids in the regulator core, both switched on by SLOW while FB is below the overshoot window and both balanced between the two sides of the output stage:

- A sink of half a PBIAS unit (1u/16u, mirrored from the common-gate bias) on CGS and an equal one on the cascode copy. The common-gate device keeps conducting while VOUT slews, so the amplifier can lift the pass gate as soon as the ramp ends.
- A slew boost that adds 3/4 of each input diode's current on its side of the output stage (1.5u/4u against the 2u/4u diodes).

Both are off in regulation. On the mismatch sample with the largest error at ss_cold (1.5 V, 10 uA, SLOW at 0.28 V) tying the four switch gates to VSS moved VOUT by less than 0.001%.

Figures from `signoff run signoff/quarel.toml` before (commit e57fb07) and after this change, extracted rectifier and regulator core, 1.2 times the minimum drive, 10 uA:

========  ===============  ===============  ===============  ===============
Corner    Start-up before  Overshoot        Start-up after   Overshoot
========  ===============  ===============  ===============  ===============
tt        4.04 us          2.8%             2.59 us          4.4%
ss_cold   5.51 us          -0.3%            3.41 us          2.2%
ff_hot    2.22 us          10.7%            2.30 us          8.6%
========  ===============  ===============  ===============  ===============

The same runs give load_step_error of -2.44, -3.11 and 2.30% before and -2.44, -3.38 and 2.06% after (tt, ss_cold, ff_hot), and a phase margin of at least 68.7 degrees after, against 69.5 before.

Other variants
--------------

Each was run at ss_cold on an exploratory copy of the start-up deck (extracted cells with the change edited into the joined netlist) and dropped.

- Sinks of a full unit (1u/8u) without the boost: 4.62 us at ss_cold, 3.49 us at tt.
- The same sinks with a Miller capacitor of 23 um square instead of 26 um and no READY capacitor: 3.60 us at ss_cold. It was dropped because it moves the compensation off its sizing, and its exploratory loop runs printed a phase that wrapped past 360 degrees, so they gave no margin to judge it by.
- A boost of a full diode current (2u/4u): 3.28 us at ss_cold, with 8.8% overshoot at ff_hot.
- A boost of half a diode current (1u/4u): 3.85 us at ss_cold.
- A boost of 3/4 with full-unit sinks left on: 3.53 us at ss_cold, but the load release left VOUT 6.3% high 1 us after the edge at ss_cold (against -3.1% before).
- A boost of 3/4 with half-unit sinks left on: 3.40 us at ss_cold (0.6% overshoot), but 6.7% after the release at ff_hot and 1.5 V (`signoff sim signoff/quarel.toml load_step --corner ff_hot`), against 1.7% without the sinks. A quarter unit gave 4.6%. Switching the sinks with SLOW gave 1.7% and kept 3.40 us.
- The boost alone: 3.38 us at ss_cold but 12% overshoot.
