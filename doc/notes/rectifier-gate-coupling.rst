Rectifier gate coupling
=======================

A larger gate coupling ratio lowered the efficiency. With the NMOS coupling at 40 um by 40 um against 20 um by 20 um, and the PMOS coupling at 50 um by 50 um against 25 um by 25 um, the rectifier gave 58% at a drive of 3.5 V, where the committed sizes gave 70% (tt, schematic, an exploratory deck run outside sign-off).

The cause is that a wider gate swing turns both pairs on near the carrier crossings, so current flows from VRECT back into the coil. The fix is to keep the coupling ratio near 0.35 of the coil swing, as in circuits/rectifier.spice.
