Reference start-up speed
========================

After a rail step from 0 to the supply in 1 us (the step run of the bias_startup testbench, schematic), VREF took 2.2 to 6.0 us to enter and stay in its 1% band, and VSET took 2.2 to 5.7 us. The start-up budget allows about 1 us from the rail passing 1.5 V to a valid bias, so VREF used most of the 5 us start-up time on its own.

Cause
-----

Three effects added up.

The core started late and then overshot. The start-up pull-down sat behind a 380 kOhm rhigh resistor and sank about 1 uA, less than the gate capacitance of the PMOS mirror needs to follow a rail that rises at 1.5 V/us. At 1.5 V (tt) the core did not conduct until 0.25 us after the rail had settled. When it did start, the small release device kept the kick on until ngate was well up, so the core current overshot and then relaxed with a time constant of about 0.6 us.

The core nodes were slow. The PMOS mirror had 450 um2 and the NMOS pair with the PBIAS device 600 um2 of gate on two nodes that charge from 0.5 uA. With pgate held at its final value in a test deck, ngate still needed over 1 us to arrive.

VREF itself was slow. Its node sees about 300 kOhm (rppd in series with the diode) against the divider network. The substrate capacitance of the 18 MOhm rhigh string (about 1.8 pF with 1 um wide units) charges from VREF through 9 MOhm and leaves a tail of several microseconds. The soft-start copy (2 pF behind 130 kOhm) added more. A small-signal impedance run at VREF (tt, 1.5 V) put the output pole near 240 kHz.

Fix
---

The changes, all in the reference, are listed below.

========================= ======================== ==========================================
Part                      Before                   After
========================= ======================== ==========================================
PMOS mirror (each unit)   20/5 um, ng 2            16/4 um, ng 2 (same W/L, 64% of the area)
NMOS partner, mn2         40/10 um, ratio 4        40/5 um, ratio 8
Degeneration rppd         490 um                   640 um (keeps VREF and the core current)
Start-up pull-down        1/1 um, 280 um rhigh     4/1 um, 120 um rhigh
Start-up release          4/1 um                   20/1 um
Divider units             1 by 330 um              0.5 by 158 um (same resistance)
Soft-start pair and copy  97 um rhigh, 36 um cap   201 um rhigh, 25 um cap (same time constant)
Upper balance capacitor   21.75 um square          7 um square
========================= ======================== ==========================================

The input device of the beta multiplier keeps its 100 um2. The ratio of 8 raises the PTAT voltage across the degeneration resistor by half, so the pair's offset counts for less than before, although the partner has half the area. The PMOS mirror was first cut to 10/2.5 um, a quarter of its area, but that left VREF outside its mismatch budget, as the note on the reference mismatch describes, so every mirror device now has a 4 um length.

The narrow divider units keep the same resistance with a third of the substrate capacitance. Most of the old upper balance capacitor only compensated the string's own capacitance, so it shrank from 21.75 to 7 um. The soft-start capacitor was not cut further, because below about 0.5 pF the gate load on VSET varies enough between corners to move the tap by more than 1%.

Results
-------

The step run of bias_startup (``signoff sim signoff/quarel.toml bias_startup --corner C --at vdd=1.5,3.0``, schematic) gives these figures with the 16/4 um mirror and the start-up release of the note on the reference zero-current state. Times count from the start of the rail step, so the rail passes 1.5 V at 1.0 us on the 1.5 V step and at 0.5 us on the 3.0 V step.

======== ====== ======= ============== ============== ============== ============
Corner   Rail   VREF    VREF settles   VSET/VREF      VSET settles   VTRIP/VSET
======== ====== ======= ============== ============== ============== ============
tt       1.5 V  0.893   2.06 us        0.5006         2.01 us        0.950
tt       3.0 V  0.893   2.12 us        0.5006         2.14 us        0.950
ss_cold  1.5 V  0.929   2.00 us        0.4967         3.23 us        0.950
ss_cold  3.0 V  0.929   1.71 us        0.4977         1.85 us        0.950
ff_hot   1.5 V  0.856   2.31 us        0.5038         2.91 us        0.950
ff_hot   3.0 V  0.857   2.25 us        0.5036         2.78 us        0.950
======== ====== ======= ============== ============== ============== ============

VREF is taken after the 100 us ramp of the same testbench. At ff_hot and 1.5 V, VREF still needs 1.3 us after the rail passes 1.5 V, against the 1 us that the start-up budget allows. The remaining time is the core relaxing from the kick.

The reference draws 3.21 uA from a 2.0 V rail at tt (3.22 uA before), of which the start-up pull-up takes 0.09 uA. VREF moves by 1.0 mV from 0 to 70 C at tt and 2.0 V (4.4 mV before). With the rail lowered to 1.1 V, VREF stays within 0.1% of its value at 2.0 V at every corner, both after a drop from 2.0 V and after a ramp that stops at 1.1 V.

A smaller soft-start capacitor (18 um square behind 388 um of rhigh) brought VREF within 1.9 us at every corner, but VSET over VREF then spread from 0.494 at ss_cold to 0.507 at ff_hot two microseconds after VREF settled, outside the 1% band at both ends.

Operating points with mismatch
------------------------------

The release of the start-up leg used to sense ngate alone, which left a zero-current solution in the operating point. The note on the reference zero-current state describes it and the second release device that removed it.
