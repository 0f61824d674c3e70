Rail limiter threshold over the corners
=======================================

The limiter threshold must stay above the start-up rail (about 2.45 to 2.55 V at 1.2 times the minimum drive and 10 uA) and low enough that the rail plus the rectifier's own drop stays within 3.0 V. With the rail held at 2.65 V at twice the minimum drive, the rectifier sank 1.7 mA and its largest device voltage was already 3.00 V at tt and 2.99 V at ss_cold (rectifier alone on the link, rail forced through 1 Ohm, exploratory deck, schematic). That leaves a window of about 2.45 to 2.62 V.

A plain divider against VREF cannot meet that window. VREF is 0.894 V at tt, 0.930 V at ss_cold and 0.858 V at ff_hot (reference alone at 2.6 V, operating point, schematic), so a tap at a fixed share of the rail moves the threshold by about plus or minus 0.1 V.

VREF rises at ss and cold because the reference's diode-connected NMOS does. The tap therefore takes 0.234 of the rail plus 0.45 of the voltage of a diode-connected NMOS (1 um by 10 um) that carries the divider current. The two shifts cancel in part, and the shunt reaches 10 uA at 2.55 V at tt, 2.62 V at ss_cold and 2.49 V at ff_hot (limiter and reference on a DC rail, DC sweep, schematic).

A further shift of 0.13 V came from the output stage. With the gate pulled up at twice and down at four times the input current, the comparator balanced only with twice the current on the VREF side, which is 25 mV at the tap and moved the threshold at tt from 2.55 to 2.68 V (same sweep). The pull-up and pull-down mirrors now have the same ratio.
