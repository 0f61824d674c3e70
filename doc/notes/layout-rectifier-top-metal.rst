Rectifier TopMetal1 rules
=========================

The coupling capacitors reach the opposite coil end through TopMetal1. One vertical strip runs beside each column of coupling capacitors, and two horizontal lines cross the axis at different heights, so that RFP and RFN never cross on one layer. Via stacks from Metal3 up to TopMetal1 join the strips to the RF buses.

The first DRC run (``signoff run signoff/rectifier.toml --only drc -v``) showed TV1.d on 12 edges of the via stacks. A stack had been painted as one rectangle on every layer, and TopMetal1 must enclose TopVia1 by 0.42 um. The script now draws TopVia1 0.45 um inside the rectangle that carries TopMetal1 and Metal5.

After the capacitors were added, TM1.b showed between the top plates of the abutting PMOS capacitors (ccp and cdp), which were 1.60 um apart against 1.64 um. The 50 um capacitor was moved out by 0.1 um, and a Metal5 strip joins the two bottom plates, which are both GP1.
