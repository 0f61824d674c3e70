Operating-point hints and swapped trim bits
===========================================

The planted fault that swaps two trim bits was not caught in CI. Its output_accuracy runs at ss_cold stopped with 'source stepping failed', so the row had no value instead of a failing one.

Cause
-----

benches/nodesets.spice hinted the inverted trim bits inside the divider from the trim code that the testbench sets. With the bits swapped, two inverters were hinted on the wrong side, and Newton did not leave that state at ss_cold. The untrimmed figure also came from two more operating points at codes 7 and 8, whose hints had the same fault.

Fix
---

The inverted trim bits carry no hint, and Newton finds them from the pins. The regulation testbench solves the operating point at 2.0 V, where the hints are fitted, and sweeps the rail from there to the target in ten steps, each starting from the point before. It takes the untrimmed output from its trimmed operating point: the loop holds the selected tap at VFB, so code k would give VOUT times VFB over tap k. At tt, 1.5 V and 10 uA this gives -0.84499% against -0.84475% from the two extra operating points. With the fault planted, all four ss_cold points now converge and fail the row at +9.47 to +9.54%.

The sweep also mends the 1.5 V points at ss transistors with bcs passives, which had failed source stepping when hinted straight at 1.5 V (doc/crossings.rst). They now give +3.55% at 10 uA and +3.51% at 0.5 mA (``signoff sim benches/crossings.toml regulation --corner slow_cold_fast_passives --samples 0``, schematic), in line with the +3.53 to +3.58% at 3.0 V. On the specification's corners the swept points agree with the directly hinted ones to within 0.0001%.
