Rail limiter at twice the drive
===============================

At twice the minimum drive and 10 uA (overstress testbench, ff_hot, schematic) the rail reached 2.92 V before the limiter held it at 2.51 V, and the rectifier devices saw 3.29 V. The kick capacitor held the shunt gate while the reference started, but VREF overshot to 1.31 V. The comparator reads a tap of the rail against VREF, so it took the overshoot for a high threshold and pulled the shunt gate down as soon as PBIAS gave it current.

The following changes to the limiter alone were tried first (ff_hot, twice the minimum drive, exploratory copies of the start-up deck, schematic):

=========================================== ============ ========= ==========
Limiter change                              Settled rail Rail peak Device max
=========================================== ============ ========= ==========
none                                        2.51 V       2.92 V    3.29 V
weak pull-down mirror (mdn 1 um, 1 finger)  2.26 V       2.51 V    2.92 V
both output mirrors at half strength        2.55 V       2.67 V    3.06 V
tail of four units                          2.49 V       3.23 V    3.58 V
kick capacitor 13.5 um                      worse        worse     worse
=========================================== ============ ========= ==========

A weak pull-down mirror lowered the peak, but the output currents then no longer balance at tap = VREF and the threshold fell by about 0.25 V. The overshoot was therefore removed at its source, in the reference, as the note on the reference start-up overshoot describes. The rail still rose to 2.62 V at the hand-over from the kick to the comparator, because VREF was then still a few percent high, and the devices saw 3.01 V.

Fix
---

The upper speed-up capacitor grew from 14 to 15 um square. A fast rail step now reaches the tap at slightly more than the share it has at the threshold. For about a microsecond after a fast rise the limiter therefore acts a little below its DC threshold, and the hand-over peak falls. The DC threshold does not change, because the capacitors carry no DC current.

With the reference fix, the whole macro at ff_hot and twice the drive gave a rail peak of 2.51 V, a settled rail of 2.49 V and 2.93 V on the devices (exploratory copy of the start-up deck, schematic). A 16 um capacitor gave 2.91 V but left the rail at 2.47 V after 6 us, because the excess charge drains through the divider's megohms, so it was not used.

At the crossing corner with ss transistors, bcs passives and 0 C (``signoff sim benches/crossings.toml overstress --corner slow_cold_fast_passives``, schematic) the devices still see 3.12 V (3.47 V before). The rail there peaks at 2.75 V but also settles at 2.70 V, so the remaining excess comes from the DC threshold at that corner, not from the start-up.

Outcome
-------

The larger upper capacitor was withdrawn together with the start-up leg of the note on the reference start-up overshoot, because that pair made startup_time 5.99 us at ss_cold with the drawn regulator core. The limiter in circuits/limiter.spice is the one described in the note on the limiter before the bias is up.
