Rectifier gate contacts and straps
==================================

Each switch and clamp is one generated device with 5 um fingers. Its gates are contacted at both ends, and each end is joined by a Metal2 bar. Sources and drains leave on Metal3 straps, which cross the bars to reach the rails and the RF bus.

The first DRC run on the transistor rows (``signoff run signoff/rectifier.toml --only drc -v``) failed in two ways.

* pSD.i and pSD.i1 (196 markers each) and pSD.j and pSD.j1 (68 markers each) were found at the gate ends without contacts. The devices had been generated with one row of gate contacts (``topc 1 botc 0`` and the reverse). In that case the generator places the guard ring too close to the open gate ends for the thick-oxide pSD rules.
* M2.b (72 markers) was found between the ends of the source and drain strips and the gate contacts. With ``conn_gates 1`` and gate vias, the generator draws a continuous Metal2 band along the gate contacts, only 0.15 um from the Metal2 of the strips.

The devices are now generated with their default contacts at both ends and with ``conn_gates 0``. The gates are joined by Metal2 bars placed 0.22 um from the strip ends, and every strap moved to Metal3. The same run also showed M2.a (2 markers) at a 0.3 um gap between the NMOS gate bar and its extension toward the channel, and the extension now ends on the bar.

The next run showed M2.d (264 markers, minimum area 0.144 um2) on the separate gate pads on the side away from the RF bus. A second bar on that side now joins them. M3.c1 (4 markers) showed at the clamp drains, where the Metal3 strap ended at the last Via2. Every strap now runs 0.1 um past the strip's Via2 column.
