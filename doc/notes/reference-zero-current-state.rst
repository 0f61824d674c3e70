Reference zero-current state
============================

The operating point of the reference could land in a state with no current in the core. In the first operating point of the regulation testbench (ss_cold, 1.5 V, 0.5 mA, 30 mismatch samples, schematic) sample 18 gave VREF near 0 V. An operating-point replay of the reference alone with its stand-in loads (30 mismatch seeds, op only, schematic) found the same state in 4 to 6 of 30 seeds at every corner at 1.5 V, and in none at 3.0 V.

Cause
-----

The start-up pull-down was released by a single NMOS whose gate is ngate. In the zero-current state the PMOS mirror is off and the NMOS cascode bias vbn sits near 0 V, so the cascodes isolate ngate and it floats up to about 1.3 V at a 1.5 V rail. The release device then holds the start node low, the start-up leg stays off, and the equations have a solution with no current at all. A rail ramp in a transient never reaches this state, because ngate stays low until the core conducts, but an operating point can. Moving the release gate to the diode node below VREF removed the state too, but that node rises late and VREF then needed up to 3.6 us on the step run.

Fix
---

A second release device, gated by vbn, is placed in series with the first. vbn is the mirrored core current (mp4) in a diode and resistor to VSS, so it is at 0 V whenever the core carries no current and no leakage path can lift it. The start node is now pulled low only if ngate and vbn are both up. In the zero-current state vbn is low, so the start node stays high and the pull-down kicks pgate. During a normal start vbn rises before ngate, so the hand-over still follows ngate and the start-up is as fast as before.

The regulation testbench (``signoff sim signoff/quarel.toml regulation --corner ss_cold --at vdd=1.5 --at iload=500e-6``, schematic, with its operating-point hints) converged in the nominal run and in all 30 mismatch samples, with no source-stepping failure and no transient operating point. Sample 18 now gives an output error of +1.66%. Note that the current hints also steer the earlier reference out of the zero-current state in sample 18, so the replay without hints below is the test that shows the fix.

The series node nsd is new. It sits at 0 V once the core runs, and a testbench that gives every node of the reference an operating-point hint must hint it at 0 V too.

======================================== ================ ================
Replay (op only, 30 seeds)               Before           After
======================================== ================ ================
zero-current states, 1.5 V, tt           6                0
zero-current states, 1.5 V, ss_cold      5                0
zero-current states, 1.5 V, ff_hot       4                0
zero-current states, 3.0 V, any corner   0                0
======================================== ================ ================

The replay was also run with the solver started from the zero-current state (pgate, ngate and PBIAS at the rail, vbn, VREF and the start node at 0 V). It lands in a working state in every converged seed at every corner and rail. The step run of bias_startup settles VREF within 2.31 us of the start of a 1 us rail step at every corner and rail, as the note on the reference start-up speed lists.

Convergence without hints
-------------------------

At 1.5 V the plain operating point without hints fails in many seeds, both before the fix (7 to 9 of 30 per corner) and after it (9 at tt, 11 at ff_hot and 19 at ss_cold). ngspice then falls back to a transient operating point, which lands near the working VREF in most of them. Newton and gmin stepping fail, and source stepping meets a fold. A DC sweep of the rail (tt, seed 6, schematic, with the earlier 25 um2 mirror) shows VREF jump from 0.09 to 0.79 V between 0.850 and 0.852 V, where the core gains enough headroom to regenerate. Source stepping can't cross such a jump. At 3.0 V every seed converges without help. You should therefore keep the operating-point hints in every testbench that solves the reference at 1.5 V.
