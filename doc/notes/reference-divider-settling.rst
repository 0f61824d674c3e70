VSET divider settling
=====================

VSET settled with a tail of tens of microseconds. On a rail stepped from 0 to 2.0 V in 1 us (tt, schematic, the step run of the bias_startup testbench), VSET over VREF was 0.447 at 5 us and 0.471 at 20 us, against 0.5, while VREF had settled within 1% by 2.7 us. Power good compares against VTRIP on the same string, so it inherited the same error.

The cause is the charge that the fast edge leaves on the divider tap. The tap sits on 4.5 MOhm (two halves of 9 MOhm in parallel), so any charge that the capacitors put there in the wrong ratio drains with a time constant of about 20 us. The first cut had 2 pF across the upper half, against 2 pF of soft-start capacitor, 0.2 pF of lower capacitor and about 0.5 pF of resistor substrate capacitance and gate load below it. A single upper capacitor can match the lower half at low frequency only. Above the soft-start corner it overshoots the tap, and that charge then also drains slowly. A step run with the upper capacitor tuned for the low-frequency balance alone still gave VSET over VREF 1.2% high 2 us after VREF settled (tt, 2.0 V).

The fix copies the soft-start branch into the upper half. An rhigh resistor and a cap_cmim capacitor of the same sizes as the soft-start pair run from VREF to the tap, so both halves have the same impedance at every frequency and the tap follows half of VREF. A small capacitor across the upper half balances the lower capacitor, the substrate capacitance of the rhigh units and the gates of the error amplifier and the comparator. It is set from the tail in the step run at the three corners. The capacitor corners move the cap_cmim parts against the fixed parasitics, which leaves a spread of about 1.4% between ss_cold and ff_hot, so you should re-tune it when a load on VSET or VTRIP changes by more than about 50 fF.

To re-tune it, run the step at tt, ss_cold and ff_hot at 1.5 V and read VSET over VREF 2 us after VREF settles. Then set the upper capacitor so that the highest and lowest readings sit about equally either side of 0.5. A quarter of a micrometre on its side moves the reading by about 0.25%.

The step run of bias_startup (schematic) gives these figures with the faster core and the narrow divider units described in the note on the reference start-up speed.

======== ====== ============== ============== ============== ==============
Corner   Rail   VREF settles   VSET/VREF      VSET settles   VTRIP/VSET
======== ====== ============== ============== ============== ==============
tt       1.5 V  2.06 us        0.5006         2.01 us        0.950
tt       3.0 V  2.12 us        0.5006         2.14 us        0.950
ss_cold  1.5 V  2.00 us        0.4967         3.23 us        0.950
ss_cold  3.0 V  1.71 us        0.4977         1.85 us        0.950
ff_hot   1.5 V  2.31 us        0.5038         2.91 us        0.950
ff_hot   3.0 V  2.25 us        0.5036         2.78 us        0.950
======== ====== ============== ============== ============== ==============

VSET over VREF is read 2 us after VREF settles. Settling times count from the start of the rail step and use a 1% band.

A load on VSET or VTRIP whose bulk sits on VRECT couples the rail edge into the tap through its gate-to-bulk capacitance and brings the tail back. With such a stand-in on VSET the 3.0 V step gave a tail of 21 us (tt). Keep the bulks of the devices that these nets drive on their own sources.
