Rectifier start at ss_cold on the extracted netlist
===================================================

The efficiency testbench starts each transient from an operating point with the rail preset to 2.0 V. The coil shorts RFP to RFN at DC, so in that operating point the coil ends are held only by the leakage of the switches.

On the extracted netlist the operating point failed at ss_cold (``signoff run signoff/rectifier.toml``). ngspice reported a singular matrix at a node between two rhigh segments, dynamic and true gmin stepping and source stepping failed, and the transient operating point that followed started with the rail at -1.19 V. The first of the five transients had not finished after 36 minutes, while tt and ff_hot gave 84.94% and 80.75% in about 35 minutes each.

Short copies of the deck at ss_cold (0.2 us, exploratory runs outside sign-off) located the cause:

.. list-table::
   :header-rows: 1

   * - Rectifier netlist
     - Operating point
   * - extracted
     - fails, singular matrix
   * - extracted, wiring capacitors removed
     - fails, stepping fails
   * - extracted, rhigh segments replaced by the schematic resistors
     - fails, stepping fails
   * - extracted, switches and clamps replaced by the schematic devices
     - converges
   * - schematic
     - converges

The switches are extracted finger by finger (264 devices in place of 12), and with these the Newton iterations did not converge at 0 C. Placing 1 TOhm from every node to ground (``rshunt=1e12``) made the operating point converge at once, and the 0.2 us copy then took 29 s in place of 305 s, with the rail at 1.515 V against 1.512 V for the schematic.

The fix kept is to join the fingers. ``make extract`` runs Magic's extraction and then ``python3 -m quarel.extract``, which joins the fingers that share all four nets and the length into one device with their summed width and junctions and the schematic's finger count. Every wiring capacitor is kept. The joined netlist has 8 MOS, its operating point converges at ss_cold with no shunt, and one corner of the efficiency testbench takes about 6 minutes on a loaded host in place of 35. Both configurations simulate it through the cell's extracted key.

With the shunts the drive search at ss_cold converged (4.375 V of drive for 2.000 V), but the efficiency step rejected the record because the rail drifted by 1.17 mV across it against the 1 mV bound (``signoff run signoff/rectifier.toml``, extracted). At tt and ff_hot the drift was 0.25 mV and 0.10 mV. The gate returns of the switches settle through about 1 MOhm against several pF, so the rail still creeps at 2.2 us. The last run of the drive search is now 1 us longer, and the record is taken from its last 0.21 us. ``signoff sim signoff/rectifier.toml efficiency --corner ss_cold`` then gives 85.05% with 0.02 mV of drift (extracted, joined fingers).
