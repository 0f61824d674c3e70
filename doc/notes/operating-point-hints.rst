Operating points in mismatch samples
====================================

The DC benches of the supply core (regulation, trim, line, loop and load step) take their figures from operating points, and every sample of the 30-run mismatch row must reach its own. The hints in the shared nodeset file, together with a first solve at 2.0 V, now bring each of them there in about 15 Newton iterations.

What was seen
-------------

In the mismatch row of the regulation bench (schematic, 120 runs a corner) 5 runs at tt, 23 at ss_cold and some at ff_hot ended in "source stepping failed". Newton had failed from the hints, gmin and source stepping failed after it, and ngspice fell back to a transient operating point, which voids the run. The fallback is also wrong. At tt, 1.5 V, 0.5 mA, seed 5, it gave VSET over VREF of 0.4836 and VOUT of 1.101 V, while a converged solution of the same sample gives 0.50005 and 1.139 V. The pseudo-transient stops before the VSET soft-start has settled. A VSET ratio near 0.48 in a mismatch sample is therefore an operating-point fault and not divider mismatch, which spreads the ratio by about 0.1%.

Cause
-----

The old hints covered about 20 of the 120 nodes of the supply. The other nodes started at zero, and Newton needed 140 to 380 iterations at tt, more than the 100 that ngspice allows before it falls back. With a hint on every node, taken from a converged solution, the same samples converge in 14 to 18 iterations.

The reference core is the sensitive part. At 1.5 V and ss_cold a hint of the core NMOS gate (xsupply.xreference.ngate) 50 mV away from its solution already fails, while at 2.0 V and 3.0 V the hints converge from about 0.1 V below to more than 0.15 V above it at every corner. The degeneration node ns and the amplifier source sb are the single nodes that fail first.

Fix
---

Every node of the supply has a hint. All hints follow one number, hint_ngate, as a straight-line fit in hint_ngate, the rail and the load over the three corners, within a few mV of the schematic. The trim-divider taps follow the trim bits. You must keep these fits in step with the circuits, because a hint that is 50 mV off at 1.5 V brings the fallback back.

Each bench first solves at 2.0 V with the default hint, reads the core gate, sets hint_ngate to it, and only then solves at its own rail and code. The mismatch draw of a run holds across reset (the same VOUT to ten digits before and after), so the gate found at 2.0 V belongs to the same sample. Newton converges more surely from a hint above the gate than below it, so the fit is evaluated 30 mV above the gate at 1.5 V and 120 mV above it at 3.0 V. Without that lift two ff_hot samples at 3.0 V (seeds 6 and 8) still needed gmin or source stepping, because the window there runs from about 25 mV to 275 mV above the gate.

A dc sweep of the trim code through B-source ties was tried, so that each code would start from the last. The first point of a dc sweep does not start from the nodesets as an op does, and it failed where the op converged, so the benches solve one op per code.

Result
------

The regulation mismatch row at the committed trim codes (8 at tt, 5 at ss_cold, 11 at ff_hot), 30 samples at each of the four points of 1.5 and 3.0 V by 10 uA and 0.5 mA, schematic:

============  ==========  ===============  ======================  ===============  ==================
Corner        Converged   Error mean       Mean +/- 3 sigma        PG margin        VSET over VREF
============  ==========  ===============  ======================  ===============  ==================
tt            120 of 120  -0.25 to -0.34%  -5.24 to +4.68%         9.5 to 37.3 mV   0.4991 to 0.5011
ss_cold       120 of 120  -0.51 to -0.58%  -5.79 to +4.70%         8.7 to 40.1 mV   0.4991 to 0.5011
ff_hot        120 of 120  -0.14 to -0.33%  -4.90 to +4.44%         10.7 to 34.2 mV  0.4991 to 0.5011
============  ==========  ===============  ======================  ===============  ==================

PG was asserted in every sample, and no run needed gmin or source stepping. A run takes about 3 s, so the 360 runs take about 3 minutes a corner on two cores. The error figures move with the trim table and the circuits. The hints must follow a change of the circuits, as described above.

The whole chain on the link
---------------------------

The chain testbench starts its transient from an operating point with the rail held by an initial condition and VOUT preset to 1.1 V. At ss_cold that point failed gmin and source stepping and ngspice fell back to a transient operating point, so chain_regulation and the carrier-gap rows were voided there (``signoff sim signoff/quarel.toml chain --corner ss_cold``, schematic). Two things stood in the way. The supply's hints name nodes under the instance xsupply, while the chain holds the supply inside the macro instance xquarel, so none of them applied. With the hints moved under xquarel the point still failed at every rail tried except 2.0 and 2.1 V, because the rectifier and the limiter had no hints. With no carrier both switch pairs are off and RFP and RFN float near the rail on the PMOS leakage, and the limiter's comparator nodes were left to Newton.

The fix has three parts. quarel.run moves the supply's hints under the instance that holds the supply (``--hint-scope xquarel``), keeping the names of the macro's pins. benches/macro_nodesets.spice hints the rectifier's RF and gate nodes and every limiter node, fitted from converged points at ss_cold. The preset on VOUT was dropped, because it held the loop open at the operating point and drove the amplifier to a rail. The chain testbench first solves at 2.0 V, as the DC testbenches do, and reads the core gate for hint_ngate. The operating point then converged at 1.8, 1.9, 1.95, 2.1 and 2.3 V (exploratory copies, ss_cold, schematic), and ``signoff sim signoff/quarel.toml chain --corner ss_cold`` gave -0.21% with PG asserted. The carrier-gap testbench takes the same hints.
