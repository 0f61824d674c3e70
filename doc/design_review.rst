Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the case that failed, how
serious it is, what was changed and which bench or run now covers it. A
second set of cases (R17 to R19) was found later by reading the plan, and
a third (R20 to R28) by running the first cut of the circuit on the schematic, and a
fourth (R29 to R39) by runs of decks outside the project's own on a clean clone
and by reading the records of a clean-clone CI run.

Serious findings make a binding row fail or stop a circuit or bench from
working. Moderate findings put a margin or a corner at risk.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no carrier the coil shorts RFP to RFN, and a plain cross-coupled
       rectifier becomes two diode-connected devices in series across VRECT.
       At 2.0 V they would draw hundreds of microamperes.
     - serious
     - The NMOS gates are coupled through cap_cmim and returned to VSS
       through rhigh, so the NMOS pair is off at DC.
     - quiescent bench (whole macro on its undriven coil), row
       quiescent_current
   * - R2
     - A five-transistor OTA cannot lift its output above its tail node, so
       at 3.0 V and 10 uA the pass device stays hard on and VOUT follows
       VRECT.
     - serious
     - Current-mirror output stage that swings within 0.2 V of both rails.
     - regulation bench at 3.0 V and 10 uA (row output_accuracy), line bench
   * - R3
     - A class-A amplifier slews the compensation capacitor at under
       0.1 V/us, so start-up takes 20 us or more and VOUT overshoots while
       the rail ramps.
     - serious
     - Pass gate held at VRECT until PBIAS carries current, soft-start on
       VSET, slew enhancer on large errors.
     - startup bench at every corner, with overshoot_pct printed
   * - R4
     - With strong coupling the coil peak at light load is about 1.5 times
       that at full load, and the rail passes 3.0 V at 1.2 times minimum
       drive.
     - serious
     - Weakly coupled link (k = 0.02), rail near 2.7 V in that case.
     - startup bench (vrect_v printed), efficiency bench device voltages,
       the largest drive without overstress in the datasheet, and the
       model's received-power sweep (make sweeps, doc/sweeps.rst)
   * - R5
     - AC coupling alone centres each NMOS gate on 0 V, so the off device
       sees 1.32 times the coil peak between gate and drain, over 3.0 V.
     - serious
     - DC restore of the coupled gates (see R19 for the swing at 3.0 V).
     - efficiency bench prints the largest Vgs, Vgd and Vds of the
       rectifier devices, held to 3.0 V by a project row
   * - R6
     - With one VFB port the loop cannot be broken in the extracted
       regulator.
     - serious
     - Separate VFB (tap output) and FB (amplifier input) ports, joined in
       the top level.
     - loop bench, which breaks the loop between VFB and FB
   * - R7
     - After a carrier gap, VRECT recovers in 0.3 us, and a Miller capacitor
       on the pass gate would drag the gate with VOUT, so VOUT jumps near
       2 V with power good asserted.
     - serious
     - Indirect Miller compensation into the source of a common-gate NMOS,
       so the pass gate follows VRECT at high frequency.
     - carrier-gap bench (1 us and 10 us gaps, 10 uA and 0.5 mA), output
       error printed
   * - R8
     - A bias boost driven by power good low would move the loop's
       crossover above the output pole near the threshold.
     - serious
     - The slew enhancer acts only on errors over about 50 mV at VFB, so
       no small-signal state is boosted.
     - loop bench (enhancer idle at the operating point), startup overshoot
   * - R9
     - The VFB node adds a pole near 1.3 to 2.6 MHz that the loop budget
       left out.
     - moderate
     - Counted in the loop budget.
     - loop bench
   * - R10
     - In a brown-out at light load, VOUT reaches the threshold only when the
       comparator has lost its bias, so power good could hold its last state.
     - moderate
     - Power good is pulled low whenever the comparator has no bias.
     - carrier-gap bench reports PG during the gap
   * - R11
     - At ss_cold the soft-start constant grows to about 0.73 us and power
       good comes near 4.7 us.
     - moderate
     - Soft-start sized at ss_cold.
     - startup bench at ss_cold
   * - R12
     - One pass of 413 runs that all start from zero would take 35 to 50
       minutes of CI.
     - moderate
     - Regulation, line, loop and trim benches solve a DC operating point,
       and the chain benches start from a settled rail.
     - CI wall time, recorded in the README
   * - R13
     - A pass device sized for exactly 0.4 V leaves too little at ss_cold,
       and a minimum drive committed at exactly 1.50 V can miss its row by
       a millivolt.
     - moderate
     - Pass device sized for 0.35 V, minimum drive committed for about
       1.52 V.
     - regulation and line benches at ss_cold and 1.5 V, row minimum_drive
   * - R14
     - The rhigh VSET divider in parallel with the rppd and diode branch
       would move VREF with temperature.
     - moderate
     - Divider current kept at 5% or less of the output branch.
     - regulation bench at 0 C and 70 C
   * - R15
     - VSET minus VTRIP is only 22.5 mV against the offsets of both
       amplifiers.
     - moderate
     - Power-good margin printed in every mismatch sample.
     - regulation bench prints pg_margin_mv and pg_high in every sample
   * - R16
     - The AC operating point can land in the beta multiplier's zero-current
       state or a half-way power-good latch.
     - moderate
     - Nodesets on the reference and power good, and VOUT at the operating
       point printed.
     - loop bench prints vout_op
   * - R17
     - Regulation runs that end after 2 us would report a 10% settled error
       as about 7%, because the loop has not settled.
     - serious
     - Regulation, line and trim benches take VOUT from a converged DC
       operating point. The chain benches print the drift between the last
       two microseconds.
     - regulation bench (operating point), chain benches (drift_mv)
   * - R18
     - With indirect compensation and a weak common-gate device, the loop
       gain can peak above unity again near 5 MHz at 0.5 mA while the first
       crossing reads over 90 degrees.
     - serious
     - Common-gate device biased with more current than the input pair, and
       the loop bench reports the lowest margin over every unity crossing.
     - loop bench (phase_margin_deg over all crossings), load-step bench
   * - R19
     - At 3.0 V rectified, gates tied straight to the opposite terminal see
       about 3.2 V, and a coupled gate clamped one diode drop below VSS
       sees about 3.7 V, over the 3.0 V that the kit allows.
     - serious
     - Reduced gate swing on both pairs, with the clamp holding the NMOS
       gate's low level near 0 V.
     - overstress bench (row device_voltage_overdrive), efficiency bench at
       2.0 V and 0.5 mA (row device_voltage_rectifier)
   * - R20
     - The off NMOS sees VRECT plus the PMOS drop between drain and source,
       so at 3.0 V rectified some device passes 3.0 V whatever the gate
       swing (3.21 V gate to drain at 3.0 V and 10 uA in the first cut).
     - serious
     - A rail limiter (circuits/limiter.spice) compares a divided VRECT
       with VREF and shunts the rail, so that the link never lifts VRECT
       to where a device passes 3.0 V. It sits beside the rectifier and
       outside the supply, so the DC benches still hold the rail at 3.0 V.
     - overstress bench (drive raised until the limiter holds the rail),
       rows device_voltage_overdrive, device_voltage_startup and
       device_voltage_rectifier
   * - R21
     - The first cut crossed unity at 0.82 MHz at 10 uA, above the
       light-load output pole near 450 kHz, with little margin left for
       the slow corner and extraction.
     - moderate
     - Crossing brought below the light-load output pole.
     - loop bench at every corner, row phase_margin
   * - R22
     - The efficiency record was taken while the rail still rose 15 mV, so
       the reservoir took 3% of the output power uncounted.
     - moderate
     - The efficiency code counts the power out of the VRECT pin and fails
       on a record whose rail drifts past its bound.
     - efficiency bench, tests/test_efficiency.py
   * - R23
     - The table said operating point while the regulation bench ran three
       100 us transients.
     - moderate
     - The regulation bench is now an operating point.
     - regulation bench
   * - R24
     - The hold-off sink had its gate on VRECT and outran the one PBIAS
       unit that released the pass gate, so the regulator collapsed from
       2.6 V rectified at tt.
     - serious
     - READY is lifted by two PBIAS units against 6 MOhm of rhigh, so the
       hold-off lets go once the reference runs, at any rail.
     - regulation and line benches at 1.5 and 3.0 V, startup bench
   * - R25
     - The VSET divider's speed-up capacitors ignored the soft-start
       capacitor, so VSET settled with a 20 to 33 us tail and start-up took
       about 25 us.
     - serious
     - The upper half of the divider copies the soft-start branch, and a
       trimmed capacitor balances the rest, so the tap follows half of VREF
       at every frequency. The reference start was also made faster.
     - bias_startup bench (VSET over VREF against time), startup bench
   * - R26
     - At ff_hot, 2.0 V and 10 uA the first-cut loop had 43 degrees.
     - serious
     - As R21.
     - loop bench at every corner
   * - R27
     - At ss_cold the operating point fell back to a transient one and gave
       VSET 17% low, and one loop operating point had no loop gain.
     - serious
     - Every supply node is hinted from one fitted core voltage
       (benches/nodesets.spice), the reference's start-up leg now lets go
       only when the core carries current, so the zero-current state is no
       DC solution, and quarel.run fails on source stepping failures and
       transient operating points. Every regulation operating point prints
       VSET over VREF, held to 0.5 within 0.5%.
     - tests/test_run.py, rows vset_ratio, loop_operating_point and
       output_accuracy_mismatch (360 operating points)
   * - R28
     - The error amplifier's tail had 0.21 V of Vsd at 1.5 V, ss_cold, and
       carried 13% less than its mirror.
     - moderate
     - Input pair bulks tied to the tail. The tail still has 0.24 V at
       1.5 V, ss_cold, which signoff/pending lists.
     - loop and regulation benches at 1.5 V, ss_cold
   * - R29
     - A 0.5 mA to 10 uA load release with a 10 ns edge lifted VOUT by 24
       to 29% for 0.5 to 0.8 us, because the class-A output stage lifts the
       pass gate with about 1 uA. The top trim code would take the peak to
       about 1.5 V, the rating of the thin-oxide load.
     - serious
     - Open. A release boost (a capacitor from VOUT into a sense diode
       biased by a replica of the pass device, whose mirror drives a switch
       on the pass gate) met the row on the schematic at 3.0 V but gave
       22.9 to 28.1% once drawn, and was withdrawn
       (doc/notes/regulator-release-boost.rst).
     - row load_release_peak (load-step bench, over the whole record, 1.5
       and 3.0 V, every corner, extracted core), open in signoff/pending
   * - R30
     - A 10 uA to 0.5 mA step dipped VOUT by 12.5 to 15.3%, and the
       load-step bench recorded neither the dip nor PG.
     - serious
     - Open. The dip is set by the common-gate device, whose source must
       fall by about 0.1 V to carry the current that turns the pass gate.
       Five step boosts came too late or rang with the release boost. The
       load-step bench now saves PG and prints the time it is low
       (pg_low_us). A row on PG through the step waits for the power-good
       rework.
     - row load_step_dip, open in signoff/pending; PG row open
   * - R31
     - The error amplifier's offset at FB was about 7 mV sigma, from 8 um2
       NMOS mirrors whose error the source resistors multiplied by about
       2.5, so in some mismatch samples VFB sat below VTRIP.
     - serious
     - Open. An amplifier with no source resistors and NMOS mirrors of
       2 by 10 um fingers gave 1.44 mV sigma on the schematic, but on the
       drawn core start-up took 4.92 us at ss_cold and the output did not
       recover within 5 us of a carrier gap, so it was withdrawn
       (doc/notes/regulator-amplifier-offset.rst). PG judged where its
       hysteresis cannot hide the answer waits for the power-good rework.
     - row amplifier_offset_mismatch (30 samples, every corner, extracted
       core), open in signoff/pending
   * - R32
     - PG stayed asserted in a slow brown-out until VOUT was 89 to 91% of
       its regulated value, because the comparator starves and its load
       holds the decision node high.
     - serious
     - Open: a bias-valid qualifier for PG is the next power-good change.
     - open (signoff/pending, carrier_gap_power_good)
   * - R33
     - On a DC rail ramped in 1 us, VSET over VREF was 8% low at 5 us, a
       tail of about 12 us from the 4.3 MOhm tap.
     - moderate
     - Open, with the power-good rework.
     - open
   * - R34
     - The loop bench drove FB from its injection, so FB's gate load was
       left off VFB.
     - moderate
     - The loop is closed through a 0 V probe between VFB and FB, with
       voltage and current injection, so both sides keep their loads
       (doc/notes/loop-bench-probe.rst). The FB load costs about one degree.
     - loop bench, row phase_margin
   * - R35
     - On a fresh clone ``make`` stopped, because the chain did not depend
       on the extraction.
     - moderate
     - Every simulating target depends on the extracted cells, and CI runs
       ``make`` on its clean checkout first.
     - .ci/run
   * - R36
     - quarel/crossings.py parsed and judged what signoff sim printed.
     - moderate
     - Removed. ``make crossings`` calls signoff sim with the crossing
       corners separated by commas, and doc/crossings.rst copies the
       spec/table.md and spec/values.csv that signoff writes.
     - make crossings
   * - R37
     - An integrator's plain deck of the macro found no operating point at
       ss_cold at 1.5 and 2.0 V.
     - moderate
     - Open, with the power-good rework (a published nodeset file).
     - open
   * - R38
     - The efficiency bench failed to settle at ss_cold and 1.5 V (3.41 mV
       of drift in its window).
     - moderate
     - The last run is lengthened while the rail still drifts, at most
       twice. The bench now settles at 1.5, 2.0 and 3.0 V at every corner
       (doc/notes/efficiency-drift.rst).
     - efficiency bench
   * - R39
     - The datasheet said PG was asserted at every regulation point, but an
       in-band die regulating below its assert point holds PG low after a
       step.
     - moderate
     - Narrowed to the nominal die; the margin is quoted.
     - regulation bench, pg_margin_mv in every sample (sign-off run), quoted in
       doc/datasheet.rst; open with R31

Changes to the plan
-------------------

Two changes made while the first cut was built depart from the plan. They were then reviewed by a reviewer who had no part in them, and the findings follow the table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Change
     - Reason
     - Covered by
   * - Rail limiter beside the rectifier, referred to VREF and biased from PBIAS
     - R20: at 3.0 V rectified some rectifier device passes 3.0 V
     - overstress and startup benches (device_v_max), quiescent bench
       (limiter leakage counted), efficiency bench (limiter absent, as on
       the rectifier alone)
   * - Slew enhancer drives a current-limited discharge of VOUT while FB is
       above its window, and adds no current to the pass gate
     - Gate drivers in both directions made a limit cycle between 0.6 and
       1.9 V during power-up at 0.5 mA (doc/notes/regulator-load-release.rst)
     - load-step bench, startup bench (overshoot_pct), loop bench
       (enhancer idle at the operating point)

Review of the changes
---------------------

The reviewer checked each suspected case with exploratory runs outside sign-off (whole macro on the link or supply core on a DC rail, regulator core from its extraction, the other cells schematic, cells as they stood before the later fix of the VREF start-up overshoot). Cases C1 to C5 and C7 are open and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 24 22

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Should be covered by
   * - C1
     - A load release from 0.5 mA to 10 uA on the link lets the rail run
       about 0.3 V past the limiter threshold, because the comparator lifts
       the shunt gate at about 0.8 V/us. At ss_cold and 1.45 times the
       minimum drive the devices reach 3.08 V.
     - serious
     - An output stage that pushes harder as the tap rises above VREF.
     - a load-release case on the link at every corner, judged as
       device_voltage_overdrive
   * - C2
     - With the rail held by the limiter at twice the minimum drive the
       conduction drop adds to the rail: ss_cold 2.63 V rail and 3.02 V on
       the devices, ff_hot at 2.5 times 3.06 V.
     - serious
     - A lower threshold at ss_cold, or one that falls as the shunt current
       rises.
     - overstress bench at every corner
   * - C3
     - The limiter threshold spreads by about 27 mV (1 sigma) over 30
       mismatch samples (ss_cold mean plus 3 sigma 2.70 V).
     - moderate
     - Larger comparator devices, less gain of the tap on VREF error.
     - a limiter bench with 30 samples
   * - C4
     - The window detector trips about 39 mV above VSET with 9.7 mV of
       sigma, against 6.9 mV of amplifier offset, so the 3 sigma margin is
       2.4 to 2.9 mV. A die 3.8 sigma out drew 32 uA of discharge in
       regulation.
     - moderate
     - Larger sinks in strong inversion, or a window that does not rest on
       the 11/16 current ratio.
     - regulation bench printing the discharge current in every sample
   * - C5
     - After a load release the discharge starts about 0.5 us after the
       edge, when VOUT has already peaked (+25%), and it lets go late.
     - moderate
     - More detector bias, less capacitance on shigh, a release level below
       the trip level.
     - load-step bench
   * - C6
     - The window detector (1.49 uA) and the limiter (0.68 uA) are not in
       the plan's current budget. Without them the quiescent current at tt
       would be about 8.8 uA.
     - minor
     - Bias the detector from one unit and add both blocks to the budget.
     - quiescent bench
   * - C7
     - When the carrier returns after a 1 us gap at twice the minimum drive,
       the shunt gate has been pulled to VSS and the kick lifts it by only a
       third of the rise: ss_cold rail 3.44 V, devices 3.73 V.
     - serious
     - Hold the shunt gate near its operating level through a gap.
     - carrier_gap at twice the minimum drive with device voltages
   * - C8
     - At start-up the detector's output rose to 0.61 V while FB was far
       below VSET, before its sink reference had settled. It cost no
       start-up time.
     - minor
     - Hold the detector output low until the sinks carry current.
     - startup bench with the detector output saved

The reviewer found sound: no shunt current at 2.0 V (0.18 pA at ss_cold, 1.4 nA at ff_hot, lowest threshold over 30 samples 2.43 V), no ringing of the limiter loop with the 200 pF reservoir, the kick hold at minimum drive (start-up within 8% with PG at 2.69 us at ff_hot), the discharge idle on the nominal die (1.3 pA), and the loop margin with the discharge partly on (83 to 85 degrees, one crossing).


Crossings
---------

The specification's corners pair slow transistors with slow passives and fast with fast. `make crossings` runs each block's shortest testbench once at four corners that cross them, and doc/crossings.rst records the tables of its latest run (extracted rectifier and regulator core) with their commands, beside earlier findings on the schematic cells. The cases that put a row at risk are these.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Crossing
     - Case
     - Severity
     - Where it stands
   * - ss, bcs passives, 0 C
     - The limiter threshold follows VREF, which moves with the rppd corner while the limiter's tap is rhigh, so the rail settles at 2.70 V, and at twice the minimum drive the start-up overshoot of VREF let the devices reach 3.47 V.
     - serious
     - signoff/pending (crossing_limiter_threshold), with the overdrive row
   * - ff, wcs passives, 70 C
     - The threshold falls to 2.40 V. No row fails.
     - minor
     - doc/crossings.rst
   * - both crossed-passive corners
     - VOUT follows VREF's resistor corner to +3.5% and -4.6% at the trim codes of ss_cold and ff_hot, which leaves little room for the 3 sigma mismatch spread.
     - moderate
     - signoff/pending (crossing_output_offset)
   * - ss, bcs passives, 0 C, 1.5 V
     - The regulation operating points failed source stepping, because the supply's hints are fitted at the three specification corners.
     - moderate
     - Mended: the regulation bench sweeps the rail from 2.0 V, and the points give +3.55% and +3.51%
   * - ss at either passive corner, minimum drive
     - The rail settles at 1.38 to 1.42 V, below the 1.5 V of the specified range, while the output still regulates with power good asserted. minimum_drive is stated at tt only.
     - minor
     - doc/crossings.rst
