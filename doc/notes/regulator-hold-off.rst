Regulator hold-off above 2.5 V
==============================

The first-cut regulator stopped regulating above about 2.5 V rectified. On a DC rail at tt and 10 uA the pass gate was held at VRECT from 2.6 V (2.5 V at ss_cold, 2.8 V at ff_hot), and VOUT collapsed (schematic, regulation operating point).

The hold-off sink was an NMOS with its gate on VRECT. Its current grows with the square of the rail and outran the single PBIAS unit that lifts READY, so the pull-up never let go of the pass gate.

READY is now lifted by two PBIAS units (1 uA) against a rhigh resistor of about 6 MOhm to VSS. With no bias the resistor holds READY low and the pass gate at VRECT. Once PBIAS carries current, the units need only VRECT over 6 MOhm (0.5 uA at 3.0 V) to hold READY at the rail, so the release no longer depends on a gate on the rail. The resistor costs about 0.33 uA at 2.0 V. With this hold-off the regulation bench converges to 1.11 V at 1.5 and 3.0 V, 10 uA and 0.5 mA, at tt, ss_cold and ff_hot, and a rail stepped from 0 to 2.0 V or 3.0 V in 1 us brings VOUT to 1.1 V without collapse (schematic, tt).
