Load during a carrier gap
=========================

With the chain's operating point mended at ss_cold, the carrier-gap testbench gave an output error of -17.2% 5 us after a 1 us gap at 0.5 mA (``signoff sim signoff/quarel.toml carrier_gap --corner ss_cold --at gap=1e-6 --at iload=5e-4``, schematic). VOUT was still at 0.85 V when the error was read.

Cause
-----

The load was an ideal 0.5 mA current sink. During the gap the rail fell to 0.55 V and the sink went on drawing its current after the regulator had nothing left to give, so it pulled VOUT to about -0.9 V, onto the junctions of the devices on VOUT, and held it there for 2 us after the carrier had returned (VOUT -0.77 V at 4.0 us and -0.89 V at 5.0 us, exploratory copy of the same run). The macro then had to restart from a negative output. A real load stops drawing as its supply collapses.

Fix
---

The testbench load is a current sink that draws its full current above 0.1 V and falls linearly to zero at 0 V. With it the same run gives -2.98%, and VOUT never goes below VSS. The ideal sink stays in the DC testbenches and the load-step testbench, where VOUT never collapses.
