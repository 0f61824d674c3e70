QUAREL datasheet
================

QUAREL is a supply macro for a wirelessly powered medical implant in IHP SG13G2. It takes the 100 MHz voltage across the implant's receiver coil and delivers a regulated 1.1 V rail (VOUT) of up to 0.5 mA, with a power-good flag (PG). A gate cross-coupled CMOS full-wave rectifier built from sg13_hv devices charges the rectified rail (VRECT). A self-biased reference, an error amplifier and a PMOS pass device regulate VOUT from VRECT, and a comparator asserts PG once VOUT reaches 95% of its trimmed value. A shunt limiter keeps a strong link from lifting VRECT to where a device would pass the PDK's 3.0 V.

.. code-block:: text

   receiver coil 12 nH || 211 pF (off-macro)
     RFP, RFN --> rectifier --> VRECT (200 pF off-macro)
                                  |-> limiter (shunts VRECT above about 2.5 to 2.6 V)
                                  |-> reference (VREF, VSET, VTRIP, PBIAS)
                                  |-> regulator (error amplifier, pass device, trimmed divider) --> VOUT (100 pF off-macro)
                                  |-> power good (VFB against VTRIP) --> PG

Every device is sg13_hv, because VRECT and the coil swing exceed 1.2 V.

Using the macro
---------------

You connect the receiver coil across RFP and RFN, with the 211 pF tuning capacitor in parallel, so that the coil resonates at 100 MHz. The coil assumed throughout is 12 nH with a Q of 40, weakly coupled (k = 0.02) to a tuned transmitter coil driven from a source behind 50 Ohm. The 200 pF reservoir capacitor goes from VRECT to VSS and the 100 pF load capacitor from VOUT to VSS. All three capacitors are placed outside the macro. Your load draws from VOUT. Every figure below assumes that the macro itself is the only load on VRECT.

The output is trimmed by a static 4-bit code on TRIM3 to TRIM0 (TRIM0 is the least significant bit). You tie each pin to VRECT for a 1 or to VSS for a 0. Code 0 gives 0.9 times 1.1 V and code 15 gives 1.1 times 1.1 V, in steps of 1.33%. The code of each process corner was chosen once at 27 C, 2.0 V and 100 uA on the nominal die, and every figure of this datasheet holds a die at the code of its corner. Mismatch is therefore not trimmed out.

.. list-table:: Committed trim codes
   :header-rows: 1

   * - Corner
     - Code
     - TRIM3
     - TRIM2
     - TRIM1
     - TRIM0
   * - tt (27 C)
     - 8
     - VRECT
     - VSS
     - VSS
     - VSS
   * - ss_cold (ss, 0 C, wcs passives)
     - 5
     - VSS
     - VRECT
     - VSS
     - VRECT
   * - ff_hot (ff, 70 C, bcs passives)
     - 11
     - VRECT
     - VSS
     - VRECT
     - VRECT

When the carrier starts, VRECT rises and the reference starts. The pass gate is held at VRECT until the reference bias carries current, and VSET then rises through a soft-start filter, so VOUT ramps up without a large overshoot. PG is asserted (driven to VOUT) once the feedback voltage passes VTRIP, which is 95% of VSET, and is released a few millivolts lower. The PG output stage is supplied from VOUT, so a high PG is at the VOUT level. When the comparator loses its bias, a weak sink pulls PG low, so PG cannot hold its last state in a brown-out. Note that PG is not a fast undervoltage flag. See `Limits that are not met`_ for its behaviour in a carrier gap at full load.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFP, RFN
     - analog input
     - Receiver coil terminals. The coil and its 211 pF tuning capacitor are connected across them.
   * - VRECT
     - supply output
     - Rectified rail. The 200 pF reservoir capacitor is connected to VSS.
   * - VOUT
     - supply output
     - Regulated 1.1 V, 10 uA to 0.5 mA. The 100 pF load capacitor is connected to VSS.
   * - PG
     - digital output
     - Power good, high (at VOUT) while VOUT is at or above 95% of its trimmed value.
   * - TRIM0 to TRIM3
     - static input
     - Trim code, each pin tied to VRECT (1) or VSS (0).
   * - VSS
     - ground
     - Common ground of the macro, the coil and the off-macro capacitors.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Rectified rail VRECT
     - 1.5
     - 2.0
     - 3.0
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Load current from VOUT
     - 0.01
     -
     - 0.5
     - mA
   * - Carrier frequency
     -
     - 100
     -
     - MHz
   * - Drive, as a multiple of the minimum drive
     - 1.0
     - 1.2
     - 1.5
     -

The drive is the amplitude of the source behind 50 Ohm in the testbench's link. The minimum drive is 3.6901 V, the amplitude that gives about 1.52 V rectified at 0.5 mA at tt. It is committed in quarel/tables/drive.toml, made by ``make minimum-drive``. The largest drive is the one at which no device passes 3.0 V during a start-up at 10 uA, at any of the three corners (see `Largest drive without overstress`_). Between these two drives the rail is set by the link and the load, and once the link delivers more than the macro and its load take, the limiter holds VRECT near 2.5 V (ff_hot) to 2.6 V (ss_cold). The regulator itself is characterized on a DC rail over the whole range from 1.5 to 3.0 V.

Note that the minimum drive is defined at tt. With slow transistors and crossed passives the rail at minimum drive and 0.5 mA reads 1.29 to 1.32 V at the end of the chain bench's run, below the specified range and still rising by about 50 mV a microsecond (``make crossings``, extracted rectifier and regulator core, recorded in Crossings of the ranges, section Minimum drive at the crossings).

Electrical characteristics
--------------------------

The figures come from the runs below. Each states which cells were simulated from their extracted layout (Magic, capacitance only) and which from their schematic with estimated wire loads.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - sign-off
     - ``signoff run signoff/quarel.toml -j 8``
     - rectifier and regulator core extracted, limiter, reference, trim divider and power good schematic
   * - schematic
     - ``signoff sim signoff/quarel.toml BENCH... --schematic -j 8``
     - every cell schematic
   * - curves
     - ``make datasheet``
     - as the sign-off run
   * - drive
     - ``signoff sim benches/curves.toml drive_1pN --corner CORNER``
     - as the sign-off run
   * - crossings
     - ``make crossings``
     - every cell schematic
   * - model bench
     - ``signoff sim signoff/quarel.toml model --corner CORNER``
     - model fitted at the corner, against rectifier and regulator core extracted
   * - sweeps
     - ``make sweeps``
     - model, with spot checks as the sign-off run

The corners are tt (27 C), ss_cold (ss transistors, wcs passives, 0 C) and ff_hot (ff transistors, bcs passives, 70 C). Each figure is the worst over the row's points (rails and loads) at that corner. Typ is the tt figure. For a limit on one side, the worst corner is given on that side. For a limit on both sides, min and max are the lowest and highest of the three corners' worst figures. The mismatch row is the mean plus or minus 3 sigma of 30 fixed-seed samples at each point.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, netlist
   * - Rectifier efficiency
     - VRECT 2.0 V, 0.5 mA, rectifier alone on the link
     - 80.68 (ff_hot)
     - 84.83
     -
     - %
     - sign-off, extracted rectifier
   * - Output error after trim, nominal die
     - VRECT 1.5 and 3.0 V, 10 uA and 0.5 mA
     - -0.361 (ss_cold)
     - -0.230
     - +0.208 (ff_hot)
     - %
     - sign-off, extracted core
   * - Output error after trim, 3 sigma of mismatch
     - as above, 30 samples
     - -7.47 (ss_cold)
     - -6.79
     - +6.31 (ff_hot)
     - %
     - sign-off, extracted core
   * - DC line rejection
     - VRECT 1.5 to 3.0 V, 10 uA and 0.5 mA
     - 57.2 (ff_hot)
     - 72.6
     -
     - dB
     - sign-off, extracted core
   * - Loop phase margin
     - VRECT 1.5 and 3.0 V, 10 uA and 0.5 mA
     - 67.8 (ff_hot)
     - 73.3
     -
     - deg
     - sign-off, extracted core
   * - Loop phase margin
     - as above
     - 71.9 (ff_hot)
     - 76.4
     -
     - deg
     - schematic
   * - Output error 1 us after a load step
     - 10 uA to 0.5 mA and back, 10 ns edges, VRECT 1.5 and 3.0 V
     - -3.38 (ss_cold)
     - -2.44
     - +2.06 (ff_hot)
     - %
     - sign-off, extracted core
   * - Start-up time to VOUT within 8% and PG asserted
     - carrier onset at 1.2 times the minimum drive, 10 uA
     -
     - 2.59
     - 3.41 (ss_cold)
     - us
     - sign-off, extracted rectifier and core
   * - Start-up overshoot of VOUT
     - as above
     -
     - 4.4
     - 8.6 (ff_hot)
     - %
     - sign-off, extracted rectifier and core
   * - Reference voltage VREF after a 100 us rail ramp
     - VRECT 1.5 and 3.0 V
     - 0.857 (ff_hot)
     - 0.893
     - 0.929 (ss_cold)
     - V
     - sign-off, schematic reference
   * - Quiescent current
     - VRECT 2.0 V, no load, no carrier, tt only
     -
     - 11.01
     -
     - uA
     - sign-off, extracted rectifier and core
   * - VRECT at the minimum drive
     - 0.5 mA, tt only
     -
     - 1.519
     -
     - V
     - sign-off, extracted rectifier and core
   * - Output error at the minimum drive
     - 0.5 mA, tt only
     -
     - +0.103
     -
     - %
     - sign-off, extracted rectifier and core
   * - Output error on the link
     - 1.2 times the minimum drive, 0.5 mA
     - -0.200 (ss_cold)
     - -0.090
     - +0.060 (ff_hot)
     - %
     - sign-off, extracted rectifier and core
   * - Output error 5 us after a carrier gap
     - gaps of 1 us and 10 us, 10 uA and 0.5 mA
     - +0.425 (ss_cold)
     - +0.954
     - +0.954 (tt)
     - %
     - sign-off, extracted rectifier and core
   * - Largest device voltage, rectifier
     - VRECT 2.0 V, 0.5 mA
     -
     - 2.232
     - 2.245 (ss_cold)
     - V
     - sign-off, extracted rectifier
   * - Largest device voltage, start-up
     - 1.2 times the minimum drive, 10 uA
     -
     - 2.555
     - 2.558 (ss_cold)
     - V
     - sign-off, extracted rectifier and core
   * - VRECT of the model against the transistors
     - minimum drive, 0.5 mA
     - +0.831 (tt)
     - +0.831
     - +3.85 (ss_cold)
     - %
     - model bench, model against extracted rectifier and core

"Extracted core" means the regulator core extracted and the reference, trim divider and power good schematic. The device voltages are the largest gate-source, gate-drain and drain-source voltages of the rectifier, limiter and pass devices, which the PDK's sg13_hv models limit to 3.0 V. On the nominal die, power good was asserted at every regulation point (VRECT 1.5 and 3.0 V, 10 uA and 0.5 mA, every corner, sign-off run). A die with mismatch can hold PG low while its output is inside its band: see amplifier_offset_mismatch under `Limits that are not met`_.

The untrimmed output error is what the same dies give at the middle codes 7 and 8. It is taken from every regulation run of the sign-off run (nominal die and 30 mismatch samples at the four rail and load points, 124 runs a corner, extracted core).

.. list-table:: Untrimmed output error
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
   * - -0.848 ± 6.34 %
     - +3.17 ± 7.06 %
     - -4.52 ± 5.49 %

The limiter starts to shunt at the rail below, from the limiter testbench on a DC rail (``signoff sim benches/crossings.toml limiter --corner tt,ss_cold,ff_hot``, schematic).

.. list-table:: Limiter threshold
   :header-rows: 1

   * - Corner
     - VRECT at 10 uA of shunt current
     - VRECT at 1 mA of shunt current
   * - tt
     - 2.546 V
     - 2.555 V
   * - ss_cold
     - 2.611 V
     - 2.620 V
   * - ff_hot
     - 2.487 V
     - 2.499 V

Largest drive without overstress
--------------------------------

The largest drive at which no device passes 3.0 V during a start-up at 10 uA is 1.5 times the minimum drive (5.54 V amplitude), at every corner. The start-up testbench (carrier onset, 10 uA, nominal die) gives 2.54 to 2.56 V at 1.2 times and 3.08 to 3.26 V at twice the minimum drive in the sign-off run (startup and overstress benches). The factors in between were bisected in steps of 0.1, with at most three runs a corner, each one bench at one corner (``signoff sim benches/curves.toml drive_1pN --corner CORNER --out build/curves/drive/1pN.CORNER``, extracted rectifier and regulator core, schematic limiter, reference, trim divider and power good, 150 to 180 s a run). ff_hot sets the limit, since it passes 3.0 V at 1.6 times. At tt the limit lies between 1.6 and 1.8 times, and at ss_cold between 1.8 and 2.0 times.

.. list-table:: Start-up at 10 uA against drive
   :header-rows: 1

   * - Drive factor
     - Corner
     - Largest device voltage
     - Settled VRECT
     - Peak VRECT
     - Limiter current
     - Overshoot of VOUT
     - Run
   * - 1.2
     - tt, ss_cold, ff_hot
     - 2.555, 2.558, 2.537 V
     -
     -
     -
     - 4.4, 2.2, 8.6 %
     - sign-off (startup)
   * - 1.4
     - ff_hot
     - 2.892 V
     - 2.497 V
     - 2.685 V
     - 0.33 mA
     - 9.6 %
     - drive
   * - 1.5
     - tt
     - 2.908 V
     - 2.548 V
     - 2.688 V
     - 0.63 mA
     - 4.1 %
     - drive
   * - 1.5
     - ss_cold
     - 2.870 V
     - 2.592 V
     - 2.659 V
     - 0.58 mA
     - 2.0 %
     - drive
   * - 1.5
     - ff_hot
     - 2.995 V
     - 2.499 V
     - 2.759 V
     - 0.63 mA
     - 9.2 %
     - drive
   * - 1.6
     - tt
     - 2.962 V
     - 2.550 V
     - 2.710 V
     - 0.94 mA
     - 4.0 %
     - drive
   * - 1.6
     - ss_cold
     - 2.913 V
     - 2.594 V
     - 2.667 V
     - 0.88 mA
     - 1.9 %
     - drive
   * - 1.6
     - ff_hot
     - 3.051 V (over)
     - 2.501 V
     - 2.783 V
     - 0.94 mA
     - 8.9 %
     - drive
   * - 1.8
     - tt
     - 3.045 V (over)
     - 2.553 V
     - 2.736 V
     - 1.59 mA
     - 3.9 %
     - drive
   * - 1.8
     - ss_cold
     - 2.999 V
     - 2.598 V
     - 2.699 V
     - 1.53 mA
     - 1.8 %
     - drive
   * - 2.0
     - tt, ss_cold, ff_hot
     - 3.13, 3.08, 3.26 V (over)
     -
     -
     -
     -
     - sign-off (overstress)

The limiter current is the shunt current averaged over the last 0.5 us of the 6 us run. In every drive run the output settled within 1% of 1.1 V with PG asserted.

Note that the margin at ff_hot and 1.5 times the minimum drive is only 5 mV. These runs cover the start-up of the nominal die alone, so they say nothing about the spread of the limiter threshold with mismatch, a load release or a carrier gap, which are listed at the end of this datasheet. A load release already gave more than 3.0 V below 1.5 times the minimum drive.

Curves
------

The PNG files of this section are made by quarel/datasheet.py (``make datasheet``) and are committed with it. ``make datasheet-transistor`` makes the transistor curves alone. The script runs each bench at each corner and load in a folder of its own under build/curves/, and reads only the data files that the testbenches write there. The footer of each picture names the command and the netlists.

.. figure:: curve-output.png

   VOUT against load current at VRECT of 1.5, 2.0 and 3.0 V, and against VRECT from 1.2 to 3.0 V at 10 uA and 0.5 mA, at tt, ss_cold and ff_hot (``make datasheet``, which runs ``signoff sim benches/curves.toml curve_output`` at each corner, extracted regulator core, schematic reference, trim divider and power good). The supply is on a DC rail behind 1 Ohm at the committed trim code of each corner.

Over the specified range (VRECT 1.5 to 3.0 V, 10 uA to 0.5 mA) the nominal die gives VOUT between 1.0960 V (ss_cold) and 1.1023 V (ff_hot), and the change from 10 uA to 0.5 mA is 0.59 to 1.11 mV. Below the range, VOUT at 10 uA is still within 0.15% of its 2.0 V value at 1.2 V. At 0.5 mA it falls 1% below that value once VRECT is under 1.23 V (ff_hot) to 1.26 V (ss_cold), where the pass device runs out of headroom.

.. figure:: curve-loop.png

   Loop gain and phase of the regulator, loop broken between VFB and FB, at VRECT 2.0 V, 10 uA and 0.5 mA, at tt, ss_cold and ff_hot (``make datasheet``, which runs ``signoff sim benches/curves.toml loop`` at each corner, extracted regulator core, schematic reference, trim divider and power good).

At 2.0 V the loop gain, taken at a probe between VFB and FB so that both keep their loads, crosses unity once, at 160 kHz (ss_cold) to 293 kHz (ff_hot), with phase margins from 68.1 degrees (ff_hot, 10 uA) to 80.9 degrees (ss_cold, 0.5 mA). At 0.5 mA the gain shows a shoulder near 5 MHz, which stays below unity. The lowest margins over the whole rail range are those of the electrical characteristics.

.. figure:: curve-startup.png

   VRECT, VOUT and PG against time from carrier onset at 1.2 times the minimum drive with a 10 uA load, at tt, ss_cold and ff_hot (``make datasheet``, which runs ``signoff sim benches/curves.toml startup`` at each corner, extracted rectifier and regulator core, schematic limiter, reference, trim divider and power good).

The start-up time to VOUT within 8% (shaded) with PG asserted is 2.59 us at tt, 3.41 us at ss_cold and 2.30 us at ff_hot, where the overshoot of 8.6% sets it. The rail pauses near 1.7 V for about 1 us while the limiter's start-up hold clamps it. VOUT first falls about 0.1 V below VSS, because the testbench's load is an ideal 10 uA sink on the 100 pF capacitor while the pass gate is still held off.

Received power
--------------

The rectifier efficiency and the rail against the power received at RFP and RFN come from the Verilog-A model of the chain (model/quarel.va), fitted at each corner from block runs of that corner and swept by ``make sweeps`` from 0.9 times the minimum drive in steps of 8% until the model's rail reaches 3.0 V, at 10 uA, 0.1 mA and 0.5 mA. The model leaves out the limiter, so above about 2.5 V its rail is what the link would give without the limiter, while the macro holds its rail near the limiter threshold. Efficiency is the rectifier's DC output power over the received power. The whole record, failures included, is doc/sweeps.rst, generated by the same command.

.. figure:: curve-efficiency.png

   Rectifier efficiency and VRECT against received power, model (``make sweeps``, then ``make datasheet``).

At 0.5 mA the model gives its best efficiency between 1.9 and 2.4 V of rail: 86.8% at tt, 87.6% at ss_cold and 83.8% at ff_hot. At light load the received power is small and the switches' own losses dominate, so efficiency falls as the drive rises. The model reaches 3.0 V at a drive of 5.69 V (10 uA and 0.1 mA) and 6.15 V (0.5 mA) at every corner, in steps of 8%.

Three points of each sweep, near rails of 1.6, 2.0 and 2.4 V, were rerun on the whole macro (chain testbench, extracted rectifier and regulator core). The model's rail lies 0.5% to 2.8% above the transistors' at tt and ff_hot. At ss_cold it lies 0.5% to 3.8% above, except at the lowest drive (3.32 V), where it is 6.8% above at 10 uA and 10.5% above at 0.1 mA. The cause of these two has not been traced. The chain's rail at ss_cold is known to settle slowly at the minimum drive (signoff/pending, chain_settling_ss_cold), and the spot checks do not test their own settling. VOUT agrees within 0.7% at every spot check.

The rectifier alone, with its drive searched for a rail of 1.5, 2.0 and 3.0 V (the search ends at 1.518 V at ss_cold and 1.5 V), gives the efficiency and largest device voltage below at 0.5 mA (``signoff sim signoff/rectifier.toml efficiency --corner CORNER --at vdd=RAIL --at iload=500e-6``, extracted rectifier, without the limiter). At 3.0 V the off devices see the rail plus the drop of their conducting partner, over the PDK's 3.0 V, so the macro relies on the limiter to hold its rail near 2.5 V.

========  ===============  ===============  ===============
Corner    1.5 V            2.0 V            3.0 V
========  ===============  ===============  ===============
tt        78.8%, 1.79 V    84.8%, 2.23 V    62.4%, 3.27 V
ss_cold   76.1%, 1.86 V    85.1%, 2.25 V    72.6%, 3.24 V
ff_hot    80.3%, 1.77 V    80.7%, 2.24 V    51.0%, 3.31 V
========  ===============  ===============  ===============

Layout
------

The rectifier and the regulator core are drawn in Magic from the PDK's device generators. The pictures are made by ``make pictures`` from the layouts that ``make layout`` draws.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
   * - rectifier
     - 227.0 x 126.2 um
   * - regulator_core
     - 149.1 x 222.3 um

.. figure:: layout-rectifier.png

   Rectifier layout, mirror-symmetric about the axis between RFP and RFN.

.. figure:: layout-regulator_core.png

   Regulator core layout, with the common-centroid input pair of the error amplifier.

Limits that are not met
-----------------------

Five rows of the sign-off configuration and one stretch row are not met: device_voltage_overdrive, carrier_gap_power_good, load_release_peak, load_step_dip and amplifier_offset_mismatch, and the stretch row on quiescent current. They are listed as open items of the sign-off configuration, with their reasons, and printed as unmet in every sign-off run.

Device voltage at twice the minimum drive (device_voltage_overdrive, limit 3.0 V). At twice the minimum drive and 10 uA, the largest device voltage during start-up is 3.13 V at tt, 3.08 V at ss_cold and 3.26 V at ff_hot (sign-off run, extracted rectifier and core). The limiter holds the settled rail below 2.6 V, but during start-up the reference overshoots, so the limiter threshold is briefly higher and the rail runs past it. Three attempts to close this are recorded in the design notes (Reference start-up overshoot, Rail limiter at twice the drive, Rail limiter at twice the minimum drive). Keep the drive at or below the largest drive given above.

Power good in a carrier gap (carrier_gap_power_good). When the carrier stops at 0.5 mA, PG stays high while VOUT falls more than 10% below 1.1 V, at every corner (sign-off run, extracted rectifier and core). The reservoir drains at 2.5 V/us, VTRIP sags with the reference as the rail collapses, and the comparator needs about 0.2 us to release. PG therefore falls only with VOUT itself. Do not rely on PG to warn you of a carrier gap at full load.

Load release (load_release_peak, limit 10% above the settled output). A load release from 0.5 mA to 10 uA with a 10 ns edge lifts VOUT 23.2 to 29.7% above its settled value: 26.3% at tt, 29.7% at ss_cold and 23.5% at ff_hot, at 1.5 V, and 0.1 to 0.5 percentage points less at 3.0 V (sign-off run, extracted core). The class-A output stage lifts the pass gate with about 1 uA. The error 1 us after the release meets the 8% band (load_step_error). The recorded attempts are in the design note Regulator release boost.

Load step (load_step_dip, limit 10% below the settled output). A load step from 10 uA to 0.5 mA with a 10 ns edge dips VOUT 12.9 to 14.8% below its settled value: 13.9% at tt, 13.4% at ss_cold and 14.8% at ff_hot, at 1.5 V, and 0.4 to 0.5 percentage points less at 3.0 V (sign-off run, extracted core). The common-gate device's source, tied to VOUT by the Miller capacitor, must fall about 0.1 V before the pass gate turns. The recorded attempts are in the design notes Regulator release boost and Error amplifier offset.

Amplifier offset (amplifier_offset_mismatch, limit mean plus and minus 3 sigma within 9 mV over 30 mismatch samples). The error amplifier's offset at FB (VFB minus VSET at the regulation point) spans -31.4 to +30.1 mV as mean plus and minus 3 sigma over every corner, rail and load; the worst figures are -27.5 mV at tt, -31.4 mV at ss_cold and +23.8 mV at ff_hot (sign-off run, extracted core). It comes from the 8 um2 NMOS mirrors of the amplifier, whose error the source resistors multiply by about 2.5. The offset can leave a die's regulation point below its PG assert point (VFB minus VTRIP at the regulation point, mean less 3 sigma -8.3 mV in the sign-off run, extracted core, at ss_cold, 3.0 V and 0.5 mA; -5.3 mV at tt and -0.5 mV at ff_hot). Such a die, whose output is still inside its accuracy band, asserts PG only if the start-up overshoot carries VOUT past the assert point, and once a load step or a dip releases PG, PG stays low. In the sign-off run the same one die of 30 at tt and at ss_cold regulates below its assert point at every rail and load, by up to 1.4 mV and 3.7 mV at FB. The margin is the regulation bench's pg_margin_mv, which it prints in every sample and which no row reads. power_good_asserted reads PG at an operating point on the nominal die, where the hysteresis holds PG high, so it does not show this. If your system waits for PG before it starts, allow for a die that never asserts it.

Quiescent current, stretch (quiescent_current_stretch, limit 10 uA). The quiescent current at tt is 11.01 uA against the stretch limit of 10 uA (sign-off run). The binding limit of 20 uA is met.

The Verilog-A model agrees with the transistors on VRECT at the minimum drive and 0.5 mA within 5% at every corner (model_agreement, see Electrical characteristics), so that row is met.

Other behaviour that you should know about is recorded as open items but breaks no row:

* On the link, a load release from 0.5 mA to 10 uA lets the rail run about 0.3 V past the limiter threshold, and the devices reached 3.08 V at ss_cold and 1.45 times the minimum drive (exploratory run, no testbench yet).
* After a 1 us carrier gap at twice the minimum drive, the devices reached 3.73 V at ss_cold, because the limiter's shunt gate is at VSS when the carrier returns (exploratory run, no testbench yet).
* The limiter threshold spreads by about 27 mV (1 sigma) over 30 mismatch samples (exploratory DC sweep, no testbench yet).
* The limiter threshold follows VREF, which moves with the rppd corner. With slow transistors and fast passives at 0 C the rail settles at 2.70 V, and at twice the minimum drive the devices reached 3.47 V (crossings run, schematic, Crossings of the ranges, section Limiter threshold with crossed passives).
* Every sg13_hv device on a rail above 1.6 V passes the VDB_MAX and VSB_MAX of 1.6 V that the PDK's models state. Only gate-source, gate-drain and drain-source voltages are held to 3.0 V.
