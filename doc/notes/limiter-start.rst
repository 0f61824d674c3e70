Rail limiter before the bias is up
==================================

The rail limiter compares a tap of VRECT with VREF and shunts current from VRECT with an sg13_hv NMOS. Its comparator takes its tail current from PBIAS, so it can only act once the reference runs.

At twice the minimum drive and 10 uA, with no limiter, the rail crossed 2.8 V at 0.38 us after carrier onset, while VREF reached 0.85 V only at 0.56 us and PBIAS began to carry current at about 0.45 us. The rail went on to 3.45 V (tt, whole macro, an exploratory deck run outside sign-off, schematic). A limiter that waits for its bias cannot stop that rise.

The fix is a kick capacitor from VRECT to the shunt gate. A rising rail lifts the gate to about a third of the rail, so the shunt clamps the rail until the comparator has bias and pulls the gate down. A 23 MOhm rhigh return lets the gate fall to VSS when there is no bias at all, so a rail held at 2.0 V with no bias draws only the divider current (0.13 uA at tt, 0.09 uA at ss_cold, 0.19 uA at ff_hot, DC sweep, schematic).

A second fault showed after the hold was released. The speed-up capacitors of the tap were first sized for the tap's small-signal share of the rail (0.234). After a step from VSS the tap then sat well below its settled value, the comparator read the rail as low, and the rail rose to 3.42 V (tt, rectifier, limiter and reference on the link, exploratory deck, schematic). The capacitors now divide a step from VSS to the tap's value at the threshold (0.35 of the rail), and the same run held the rail at 2.50 V with 2.84 V as the largest device voltage.

The size of the kick sets where the rail is held while the reference starts. With the gate lifted to 0.45 of the rail, the hold at 1.2 times the minimum drive and 10 uA was only 1.38 V at tt. The reference then started slowly at that rail, the hold lasted until 2.0 us, and the output reached 1.1 V only near 3 us (whole macro, overstress deck at 1.2 times the minimum drive, exploratory run, schematic). The kick capacitor was reduced from 20 um to 15 um square, which lifts the gate to about a third of the rail. The same run then held the rail at 1.70 V, released it at 1.7 us and reached 1.1 V at 2.6 us.

A kick that acts only above a rail level was also tried. The kick capacitor (21 um square) fed the shunt gate through a diode-connected sg13_hv PMOS, with a 23 MOhm rhigh return on the capacitor node. At 1.2 times the minimum drive the rail then rose to 2.13 V by 0.8 us with no hold, but at twice the minimum drive it overshot to 2.68 V before the hold caught it, and the largest device voltage reached 3.01 V (tt, whole macro, exploratory copy of the start-up deck, schematic). The plain kick capacitor was kept, because it holds the rail at twice the drive to 2.60 V with 2.89 V on the devices.
