Regulator core guard rings and gate pads
========================================

Every transistor is a generated device with its own guard ring, which ties its bulk. The bulk is brought out at the upper left corner of the ring through Via1 and Via2 and joins its net in the routing channel above the row.

The first DRC run (``signoff run signoff/regulator_core.toml --only drawn -v``) reported pSD.i and pSD.i1 (48 markers each) at the PMOS gates and pSD.j and pSD.j1 (55 markers each) at the NMOS gates. All of them sat at the gate ends away from the contacts. The devices had been generated with ``topc 1 botc 0``. In that case the generator places the ring too close to the open gate ends for the thick-oxide implant rules. The devices are now generated with gate contacts at both ends. Only the top pads are routed, and the bottom pads join the same poly.

The same run found four kinds of small shapes, fixed as follows.

* V1.c1 and M2.c1 (90 markers each) showed at the ring taps, where a square Via1 had 0.035 um of metal on every side. The tap is now 0.24 um by 0.36 um, which gives the 0.05 um end cap in one direction.
* M2.d (14 markers, minimum area 0.144 um2) showed on the gate pads of the 0.5 um devices (xmpass and xmdis). Both pads of every gate are now lengthened by 0.3 um of Metal2 away from the channel.
* M3.d (2 markers) showed on the trunks of nets that meet a single track. Every trunk is now at least 0.8 um long.
* TM1.a (2 markers) showed on the 1.6 um TopMetal1 tabs that bring out the MIM top plates. The tabs are now 1.8 um wide, above the 1.64 um minimum.

After these changes DRC passed with no violation.
