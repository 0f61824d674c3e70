Planted fault: rectifier NMOS at half width
===========================================

The rectifier's two main NMOS switches (xmn1 and xmn2) are each 160 um wide, drawn as 32 fingers of 5 um. The planted fault rectifier_nmos_width gives both switches 16 fingers, so each is 80 um wide. The slip is made in the schematic and in the layout script alike, so LVS and DRC of the rectifier still pass and only the simulated rows can catch it. The fault entry in signoff/quarel.toml applies tests/faults/rectifier_nmos_width.patch to a copy of the project and runs ``make extract``, which draws the rectifier again from its script and extracts it.

Rows
----

The weaker switches lower the rail at the committed minimum drive by 57 mV, to 38 mV below the floor of minimum_drive. The efficiency testbench searches the drive that gives 2.0 V, so the fault costs it only a higher drive (4.387 V against 4.305 V) and 1.7 points of efficiency, which the row's 50% floor does not catch.

Every figure below is at tt and comes from the extracted rectifier and regulator core, with the limiter, reference, trim divider and power good simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Without the fault
     - With the fault
   * - minimum_drive
     - 1.50 to 1.55 V
     - 1.5189 V
     - 1.4622 V (missed)
   * - chain_minimum_drive
     - -8 to 8 %
     - 0.103 %
     - 0.0015 %
   * - rectifier_efficiency
     - at least 50 %
     - 84.83 %
     - 83.16 %

The fault is therefore aimed at minimum_drive (``fails = "spec:minimum_drive"``), which runs at tt only.

Reproducing the figures
-----------------------

Copy the project to a scratch folder, apply the patch there with ``patch -p1 < tests/faults/rectifier_nmos_width.patch``, and run these commands from the copy's root. Run the same commands in an unpatched copy for the other column.

.. code-block:: sh

   make layout extract
   signoff sim signoff/quarel.toml chain_minimum --corner tt --out OUT/chain_minimum
   signoff sim signoff/quarel.toml efficiency --corner tt --out OUT/efficiency

After ``make extract``, the extracted netlist (build/extracted/rectifier_joined.spice) must show both switches with ``w=8e-05`` and ``ng=16``. The chain_minimum testbench takes about 2 minutes and the efficiency testbench about 40 s.

The faults check runs the fault with ``signoff run signoff/quarel.toml --only faults``. It also runs swapped_trim_bits and every row of the specification on an unpatched copy, so it took 1023 s against 135 s for the fault's own row. In that run, minimum_drive gave 1.51886 V on the unpatched copy and failed with 1.46222 V on the faulted one, the same figures as above, and both faults were caught.

Model
-----

The fault moves the model as well. The model bench fits the model from runs of the patched rectifier, so the weaker switches show in its fitted conductances, and the model's rail at minimum drive and 0.5 mA falls with the transistors' rail. Both columns come from ``signoff sim signoff/quarel.toml model --corner tt`` (extracted rectifier and regulator core), in the unpatched tree and in the patched copy.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the fault
     - With the fault
   * - rail of the fitted model (vrect_model_v)
     - 1.5315 V
     - 1.4758 V
   * - rail of the transistors (vrect_transistor_v)
     - 1.5189 V
     - 1.4622 V
   * - vrect_error_pct
     - 0.83 %
     - 0.93 %
   * - P switch conductance (kon_p_ms_per_v)
     - 15.4
     - 13.5
   * - N switch conductance (kon_n_ms_per_v)
     - 16.1
     - 8.34

The fitted N switch conductance halves with the switch width. The model's rail falls by 56 mV, as the transistors' does by 57 mV, so model_agreement still holds with the fault and only minimum_drive catches it.
