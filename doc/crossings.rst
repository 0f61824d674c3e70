Crossings of the ranges
=======================

The specification's corners put transistors and passives on the same side: tt at 27 C, ss_cold (ss, 0 C, wcs passives) and ff_hot (ff, 70 C, bcs passives), all at 2.0 V rectified. A real die can pair slow transistors with fast resistors, and any corner can meet either end of the rectified range. The crossings run takes each block's shortest testbench once at four more corners that the specification's ranges allow. It runs outside CI, and its results, failures included, are recorded here.

Corners
-------

The crossings are declared in benches/crossings.toml, which includes the sign-off configuration of the whole macro, so the benches, cells and rows are exactly those that CI runs. Only the four corners and the limiter bench are added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives (res, cap, hbt)
     - Temperature
     - Rail
     - Trim code
   * - slow_cold_fast_passives
     - ss
     - bcs
     - 0 C
     - 2.0 V
     - 5
   * - fast_hot_slow_passives
     - ff
     - wcs
     - 70 C
     - 2.0 V
     - 11
   * - slow_cold_high_rail
     - ss
     - wcs
     - 0 C
     - 3.0 V
     - 5
   * - fast_hot_low_rail
     - ff
     - bcs
     - 70 C
     - 1.5 V
     - 11

A die is trimmed once at test and keeps its code over temperature and rail. Each crossing therefore keeps the trim code of the specification's corner with the same transistors (ss_cold gives 5, ff_hot gives 11), because the trim table holds codes for those three corners only. The code is passed as the corner parameter trim_code, which the command benches read in place of the table.

Running
-------

Run ``make crossings`` from the project's root. It calls ``python3 -m quarel.crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` for every bench and crossing, at most two at a time. Mismatch rows are left out. The console record of each run is kept as build/crossings/BENCH.CORNER.log, next to the run's own folder, and build/crossings/results.md collects the figures, the row verdicts of signoff, every failure with its exact command, and the list of commands. A run that fails or prints no figure is recorded as a failure. A missed row that the specification states at fewer corners (minimum_drive and chain_minimum_drive at tt only) or marks as stretch is recorded as a note instead. The command exits with 1 when any run failed or missed a row that binds there.

You can rerun a part with ``--bench NAME`` and ``--corner NAME`` (each repeatable) and ``--out FOLDER``. Note that results.md then holds only that part.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Point
   * - rectifier
     - efficiency
     - corner's rail, 0.5 mA
   * - limiter
     - limiter
     - rail swept from 1.0 to 3.3 V
   * - reference
     - bias_startup
     - ramp to the corner's rail
   * - regulator_core, trim_divider, power_good
     - regulation
     - corner's rail, 0.5 mA, operating point
   * - whole chain
     - chain_minimum
     - minimum drive, 0.5 mA

The regulation bench also prints pg_high and pg_margin_mv, which cover power good.

The limiter bench places the limiter on a DC rail behind 1 Ohm with the 200 pF reservoir, biased by its own reference. It prints the shunt current and the limiter's pin current at 2.0 V (shunt_ua, limiter_ua), VREF at 2.0 V, the rail at which the shunt takes 10 uA and 1 mA (rail_10ua_v, rail_1ma_v) and the span between them. It fails when the sweep stops early or the reference has not started.

Results
-------

Every figure below is from the schematic and was made by ``make crossings``, whose full record is build/crossings/results.md.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold_fast_passives
     - fast_hot_slow_passives
     - slow_cold_high_rail
     - fast_hot_low_rail
   * - efficiency
     - eta_pct (%)
     - 84.5
     - 80.0
     - 72.7
     - 80.2
   * - efficiency
     - vrect_v (V)
     - 2.000
     - 2.000
     - 3.000
     - 1.500
   * - efficiency
     - device_v_max (V)
     - 2.25
     - 2.23
     - 3.24
     - 1.76
   * - limiter
     - rail_10ua_v (V)
     - 2.701
     - 2.402
     - 2.611
     - 2.487
   * - limiter
     - rail_1ma_v (V)
     - 2.710
     - 2.413
     - 2.620
     - 2.499
   * - limiter
     - limiter_ua at 2.0 V (uA)
     - 0.72
     - 0.75
     - 0.53
     - 0.96
   * - bias_startup
     - vref_v (V)
     - 0.966
     - 0.818
     - 0.929
     - 0.856
   * - bias_startup
     - iref_ua (uA)
     - 3.57
     - 3.07
     - 3.02
     - 3.88
   * - bias_startup
     - vset_settle_us (us)
     - 2.76
     - 1.90
     - 1.85
     - 2.91
   * - regulation
     - error_pct (%)
     - +3.51
     - -4.62
     - -0.35
     - -0.07
   * - regulation
     - untrimmed_error_pct (%)
     - +7.20
     - -8.96
     - +3.15
     - -4.68
   * - regulation
     - pg_high, pg_margin_mv (mV)
     - 1, 24.1
     - 1, 21.2
     - 1, 23.1
     - 1, 22.4
   * - chain_minimum
     - vrect_v (V)
     - 1.377
     - 1.632
     - 1.420
     - 1.639
   * - chain_minimum
     - vout_error_pct (%)
     - +5.36
     - -4.45
     - +1.22
     - +0.05
   * - chain_minimum
     - pg_high
     - 1
     - 1
     - 1
     - 1

The efficiency, bias_startup and regulation benches run at the crossing's own rail, and the regulation and efficiency benches at 0.5 mA. Every row that binds at these points was met, except device_voltage_rectifier at slow_cold_high_rail. The minimum_drive row is stated at tt only, because minimum drive is defined there, so the rails of 1.38 to 1.64 V that chain_minimum gives at the crossings are recorded and gate nothing. The output still regulates at every one of them.

Failures and findings
---------------------

Rectifier at 3.0 V rectified
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At slow_cold_high_rail the efficiency bench holds the rail at 3.0 V with 0.5 mA, and the largest device voltage is 3.24 V, over the kit's 3.0 V. An exploratory copy of the efficiency deck at the drive that the search found (6.05 V) gave these peaks (schematic):

.. list-table::
   :header-rows: 1

   * - Device
     - Pair
     - Peak
     - Cause
   * - xmn1
     - gate to drain
     - 3.22 V
     - The gate of the off NMOS sits at -0.06 V while its drain rises to the rail plus the PMOS drop (3.17 V).
   * - xmn1
     - drain to source
     - 3.17 V
     - Same drain peak against VSS.
   * - xmp1
     - gate to drain
     - 3.22 V
     - The gate of the off PMOS sits at 3.05 V while its drain falls 0.17 V below VSS.

This is the case R20 of the design review. The gate swing does not matter, because the off device always sees the rail plus the drop of its conducting partner. In the macro the limiter holds the rail well below 3.0 V (2.62 V for 1 mA of shunt current at this corner), so the rectifier never meets this point there. The row device_voltage_rectifier is stated at 2.0 V, and is met at both 2.0 V crossings. Efficiency stays above 72% at every crossing.

Limiter threshold with crossed passives
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The limiter's threshold must stay above the start-up rail and low enough that the rectifier stays within 3.0 V, a window of about 2.45 to 2.62 V. At the specification's corners it does. With crossed passives it leaves that window on both sides. The same limiter bench was run at the specification's three corners for comparison (``signoff sim benches/crossings.toml limiter --corner tt,ss_cold,ff_hot``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF at 2.0 V
     - Rail at 10 uA
     - Rail at 1 mA
   * - tt
     - 0.893 V
     - 2.546 V
     - 2.555 V
   * - ss_cold
     - 0.929 V
     - 2.611 V
     - 2.620 V
   * - ff_hot
     - 0.857 V
     - 2.487 V
     - 2.499 V
   * - slow_cold_fast_passives
     - 0.966 V
     - 2.701 V
     - 2.710 V
   * - fast_hot_slow_passives
     - 0.818 V
     - 2.402 V
     - 2.413 V

The cause is VREF. The reference's current goes about as the inverse square of its rppd resistance, and VREF is that current through a second rppd resistor plus a diode, so the resistive part of VREF goes as the inverse of the rppd resistance. Fast rppd at ss and 0 C raises the reference current from 3.02 to 3.57 uA and VREF from 0.929 to 0.966 V (bias_startup). The limiter's tap is a ratio of rhigh resistors plus a share of an NMOS diode voltage. The diode term was chosen to follow VREF over process and temperature, but a resistor corner moves VREF alone, and the tap takes only 0.234 of the rail, so 37 mV of VREF moves the threshold by about 0.1 V.

The consequences were checked with the whole-chain benches of the sign-off configuration, run at the crossing and at the specification's corner with the same transistors (``signoff sim benches/crossings.toml overstress --corner slow_cold_fast_passives`` and ``startup --corner fast_hot_slow_passives``, with ss_cold and ff_hot for comparison, schematic):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Settled rail
     - Rail peak
     - Shunt current
     - Largest device voltage
     - Output error
   * - overstress, ss_cold
     - 2.60 V
     - 2.72 V
     - 2.34 mA
     - 3.07 V
     - -1.5%
   * - overstress, slow_cold_fast_passives
     - 2.73 V
     - 3.15 V
     - 2.17 mA
     - 3.47 V
     - +3.7%
   * - startup, ff_hot
     - 2.41 V
     - 2.42 V
     - 0.005 uA
     - 2.58 V
     - -0.04%
   * - startup, fast_hot_slow_passives
     - 2.35 V
     - 2.37 V
     - 35.5 uA
     - 2.54 V
     - -5.8%

At twice the minimum drive and slow_cold_fast_passives, the rail settles 0.12 V higher than at ss_cold, and the devices see 3.47 V. The overdrive row (device_voltage_overdrive) is already open at the specification's corners, and this crossing is its worst case so far.

The settled rail follows VREF. In exploratory copies of the overstress deck that save the limiter's nodes, the comparator holds the tap at VREF in both cases (0.994 against 0.986 V at 1.6 us at the crossing, 0.945 against 0.939 V at ss_cold, schematic). The start-up peak comes from the same dependence while the reference settles, as these samples of those runs show:

.. list-table::
   :header-rows: 1

   * - Time
     - Rail, crossing
     - VREF, crossing
     - Shunt gate, crossing
     - Rail, ss_cold
     - VREF, ss_cold
     - Shunt gate, ss_cold
   * - 0.6 us
     - 2.37 V
     - 1.13 V
     - 0.91 V
     - 2.17 V
     - 1.19 V
     - 0.93 V
   * - 0.8 us
     - 2.52 V
     - 1.11 V
     - 0.85 V
     - 2.18 V
     - 1.01 V
     - 0.93 V
   * - 1.0 us
     - 3.02 V
     - 1.07 V
     - 0.76 V
     - 2.28 V
     - 1.00 V
     - 0.89 V
   * - 1.2 us
     - 3.08 V
     - 1.03 V
     - 0.82 V
     - 2.64 V
     - 0.99 V
     - 0.85 V

The start-up hold clamps the rail near 2.37 V at the crossing (2.17 V at ss_cold) with about 2.7 mA in xmshunt. Once PBIAS carries current, the comparator sees the tap below VREF and pulls the shunt gate down, which releases the hold. VREF is still settling from its start-up overshoot at that moment (1.56 V at 0.4 us, 1.1 V from 0.6 to 0.9 us, 0.966 V settled), and the threshold moves by about four times any change of VREF. The comparator therefore lifts the shunt gate again only when the tap reaches the high VREF of that moment, with the rail near 3.0 V at 1.0 us, and the rail peaks at 3.15 V at 1.11 us. At ss_cold VREF is down to 1.01 V when the hold lets go, and the rail peaks at 2.72 V.

A threshold that follows VREF's resistor corner, for example a tap term made from a reference current through rppd, would remove the shift of the settled rail. The start-up peak also needs the hold to last until VREF has settled, or a reference without the start-up overshoot. The circuit has not been changed.

Output offset with crossed passives
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

VOUT follows VREF, so the same resistor corner moves the output. At the corner's trim code the regulation bench gives +3.5% at slow_cold_fast_passives and -4.6% at fast_hot_slow_passives, against an untrimmed +7.2% and -9.0%. The row's full grid of 1.5 and 3.0 V and 10 uA and 0.5 mA was also run at both crossings (``signoff sim benches/crossings.toml regulation --corner slow_cold_fast_passives,fast_hot_slow_passives --samples 0``, schematic). It stays between -4.64 and -4.41% at fast_hot_slow_passives, and gives +3.53 and +3.58% at 3.0 V at slow_cold_fast_passives. Every point that ran meets output_accuracy. With the 3 sigma mismatch spread of about 5% on top, a die at fast_hot_slow_passives that kept the code of ff_hot would leave the 8% band. A search on the die itself takes most of that offset out, and the untrimmed -9.0% is still inside the trim span of plus or minus 10%.

Operating point at 1.5 V and slow_cold_fast_passives
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The same grid voided both 1.5 V points at slow_cold_fast_passives. In each run, three of the four operating points fell back to a transient operating point after source stepping failed, and quarel.run rejected the run. The 2.0 V point of the same corner converges. The supply's operating-point hints are fitted over tt, ss_cold and ff_hot only, and at 1.5 V they must lie within about 50 mV, so they are the likely cause. The circuit itself works there, since chain_minimum regulates at this corner with the rail at 1.38 V (+5.4%). This grid is not part of the crossings run, which takes the regulation bench at the crossing's own rail.

The regulation bench now reaches its rail by a DC sweep from 2.0 V, where the hints are fitted. Both 1.5 V points at slow_cold_fast_passives then converge and give +3.55% at 10 uA and +3.51% at 0.5 mA, with VSET over VREF at 0.500 (same command, schematic).

Minimum drive at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At the committed minimum drive and 0.5 mA the rail settles at 1.38 V at slow_cold_fast_passives and 1.42 V at slow_cold_high_rail, below the 1.5 V that the drive gives at tt. The output still regulates, at +5.4% and +1.2%, with power good asserted. The minimum_drive row is stated at tt only. A slow die at exactly the minimum drive therefore runs below the 1.5 V of the specified range.
