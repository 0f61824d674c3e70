Transient cost of the extracted cells
=====================================

With both drawn cells simulated from their extractions, the carrier-gap testbench at a 10 us gap ran past its 30 minute limit at tt, and CI took 4919 s. A 1 us piece of the carrier-gap deck at tt took 60 s with every cell from its schematic and 188 s with the rectifier and regulator core from their extractions (exploratory copies of the deck, one run a core, run side by side on this machine, so the times hold to about 15%).

Cause
-----

Two things in the extracted netlists made ngspice slow, and neither changes the circuit.

* Magic extracts every straight rhigh segment as a resistor of its own. The rectifier had 32 segments where the schematic has four resistors, and the regulator core 52 where it has three, so the thermal and inner nodes of the r3_cmc model came in dozens of copies. The regulator core's fingers were also not joined.
* Magic writes hundreds of coupling capacitors of a few attofarads. The 330 capacitors under 0.1 fF of the regulator core sum to 7 fF of its 1207 fF, and they alone cost about 40% of the run time.

Fix
---

`make extract` now treats both drawn cells alike (quarel.extract). It joins the fingers of each device, joins the rhigh segments that meet at nets that nothing else uses into one resistor of their summed length, splits the wiring capacitance of those inner nets equally between the resistor's ends, moves each coupling under 0.1 fF to ground at both of its nets, and sums the capacitors between each pair of nets. Each net keeps its total capacitance. The regulator core's operating points agree with the unjoined netlist to within 1 uV at the regulation bench.

The same 1 us piece now takes 65 to 80 s against 60 to 70 s on the schematic cells, run side by side. The whole-chain transient still costs about 55 to 75 s a microsecond of carrier, so the carrier-gap testbench also starts nearer its settled rail (1.95 V at 0.5 mA and 2.45 V at 10 uA, 1.5 us before the gap instead of 3 us), and its step bound is 0.5 ns, so the steps grow while the carrier is off. The 10 us gap at ss_cold and 10 uA then takes 9 minutes. The rail before the gap moves by less than 2 mV over the last 0.5 us of settling (settle_drift_mv).
