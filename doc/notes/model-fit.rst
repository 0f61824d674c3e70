Verilog-A model and its fit
===========================

The behavioural model of the macro is model/quarel.va. `make model` compiles it with OpenVAF into build/model/quarel.osdi, which is built and never committed. It is continuous in time and uses no event functions. The model bench (`python3 -m quarel.model bench`) fits its parameters at the corner from runs of the blocks, none of them at the comparison point, and then compares the model with the whole chain of transistors at minimum drive and 0.5 mA.

Ports
-----

===== ==========================================================
Port  Use
===== ==========================================================
RFP   coil end
RFN   coil end
VRECT rectified rail, reservoir off the model
VOUT  regulated output, load capacitor off the model
PG    power good, swings between VSS and VOUT
VSS   ground
===== ==========================================================

Equations
---------

Each of the four rectifier switches conducts between its coil end and its rail with a conductance ``kon * vsmooth * ln(1 + exp((drive - vth) / vsmooth))``, plus the leakage ``gleak``. The drive of a switch is the coil voltage seen from its own end (for the P switch at RFP, V(RFP, RFN)) plus ``beta`` times the switch's own voltage. Its gate is coupled from the opposite coil end, and its own end is its source while it conducts, so both voltages turn it on. The P switches (to VRECT) and the N switches (from VSS) have parameters of their own. ``cin`` lies between RFP and RFN, and ``cterm`` from each coil end to VSS.

The regulator sources a pass current that is the smooth minimum of ``(goal - VOUT) / rout`` and ``(VRECT - VOUT) / rdrop``, kept positive by a smooth maximum of width ``ismooth``. The node goal follows ``vtarget`` through one pole at ``funity``, the loop's unity-gain frequency. The quiescent current ``iq * tanh(VRECT / vq)`` is drawn from VRECT and the feedback divider ``rfeedback`` from VOUT. PG is VOUT times a smooth step at ``pg_fraction * vtarget``.

===================== ====================================================================
Parameter             Source
===================== ====================================================================
kon_p, vth_p, beta_p  rectifier fit
kon_n, vth_n, beta_n  rectifier fit
vsmooth, gleak, cin   rectifier fit
vtarget, rout         supply at 2.0 V, 10 uA and 0.5 mA
rdrop                 supply at 1.25 V and 0.5 mA
iq                    supply at every regulated point of both sweeps
funity                loop bench at 2.0 V and 10 uA
cterm, ismooth, vq    fixed (0.5 pF, 1 uA, 0.2 V)
rfeedback             fixed at 500 kOhm, which the fitted iq takes into account
pg_fraction, vpg      fixed (0.95, 5 mV)
===================== ====================================================================

Fit
---

The rectifier is recorded alone on the link (benches/model_rectifier.sp) at 0.95 and 1.05 times the minimum drive and at 0.45 and 0.55 mA, four runs that bracket the comparison point without touching it. Each run lasts 6 us from a rail preset near its settled value, and it is used only when the rail moves by 2 mV or less across its last 50 cycles. The model's own switch and capacitance equations are applied to the measured terminal voltages of the last 10 cycles, and the parameters are chosen by least squares so that the coil current and the rail current match at every sample. The solver starts from three turn-on widths and keeps the best.

The supply is swept on a DC rail from 2.0 V down to 1.25 V at 10 uA and 0.5 mA (benches/model_regulator.sp), from the hints of the regulation bench. The run fails when VSET over VREF at 2.0 V is off by more than 0.5% or PG is low there.

The bench writes model_params.toml (with the corner named) and quarel_model.spice in its run folder. quarel_model.spice loads the compiled model with `pre_osdi` in a `.control` block and holds the card and one instance, for example::

    .model quarel_tt quarel
    + kon_p=0.0154 ...
    nquarel rfp rfn vrect vout pg 0 quarel_tt

`quarel.model.load_params` reads model_params.toml for the received-power sweeps and raises on a missing or garbled file.

Results
-------

The model runs on the same link at the minimum drive with 0.5 mA at VOUT, 200 pF on VRECT and 100 pF on VOUT, and VRECT is averaged over its last microsecond. The transistors are the chain bench as the chain_minimum bench runs it, with the extracted rectifier and regulator core. Each column comes from `signoff sim signoff/quarel.toml model --corner CORNER --out /tmp/model/CORNER`.

=================================== ========== ========== ==========
Figure                              tt         ss_cold    ff_hot
=================================== ========== ========== ==========
vrect_error_pct (limit within 5%)   0.831      3.853      0.841
vrect_model_v                       1.5315     1.3754     1.6023
vrect_transistor_v                  1.5189     1.3244     1.5890
runtime_ratio                       0.022      0.019      0.021
rectifier_fit_rms_pct               2.50       2.88       4.26
=================================== ========== ========== ==========

The whole bench takes 3 to 4 minutes a corner, about 2 minutes of it in the chain run. The bench prints every fitted parameter, and the run folder keeps model_params.toml.

The error at ss_cold is larger because the chain run has not settled there, since each rectifier gate returns through its 1 MOhm resistor. A copy of the chain bench run for 10 us reads 1.3606 V over its last microsecond, 2.7% above its figure at 3 to 4 us, and the model is 1.1% above that. At tt the model is within 0.01% of the chain run at 0.02 ns steps (see below), so most of the remaining error is that of the chain's own steps.

Problems met on the way
-----------------------

Conduction set by the terminal voltage alone
    The first model conducted as a softplus of each terminal's voltage to its rail. Its effective on-resistance at the current peak was measured from 64 to 130 Ohm across drive and load at tt, following the coil amplitude, because the gates are driven from the opposite coil end. A fixed curve left fit errors of up to 40% at 0.95 and 1.1 times the minimum drive with 0.4 and 0.6 mA, and put the rail 1.3% to 4% low at the comparison point. The conductance now depends on the coil voltage. One set of parameters for both sides still left 5.9% (tt), 9.4% (ss_cold) and 7.6% (ff_hot) of RMS current error in the final fit, against 2.5%, 2.9% and 4.3% with separate P and N sets, so both sides have their own.

DC and carrier currents against whole waveforms
    The fit first matched only the DC currents into VRECT and out of VSS and the in-phase and quadrature coil current at the carrier in each record. On the link this gave rails 0.3% (tt), 1.3% (ss_cold) and 0.3% (ff_hot) below the settled rectifier alone at the comparison point. Matching the currents at every sample gave errors of 0.0%, -0.2% and +0.2%, because the waveforms also fix the shape of each switch's turn-on, so the bench uses the waveforms.

Slow settling at ss_cold
    Runs of 3 us still drifted by about 20 mV in their last 0.5 us at ss_cold. The gates are now preset to their settled mean values, the load rises with the carrier over 0.4 us, and each run lasts 6 us, which leaves at most 0.6 mV of drift at every fit point.

Integration error of the tank
    The first bench run at tt gave -4.4%. With the gear method and 0.1 ns steps the receiver tank (Q 40) loses amplitude to the integration error, and the model's rail was 4.9% below a converged run. The model deck now runs the trapezoidal rule at 0.02 ns, within 0.05% of a run at 0.01 ns. Note that the chain bench sets gear before its first `reset`, which discards the option, so its main run is trapezoidal at 0.1 ns. At tt it reads 1.5189 V against 1.5316 V at 0.02 ns, 0.8% low. The rectifier records use gear at 0.05 ns, which puts their rail 1% low at tt. The fit takes the terminal voltages and currents of each record as they are, and the model run at the records' own settings gives the rail of the rectifier alone within 0.2% at every corner, so this error does not reach the fitted parameters.

Floating coil in the model
    With every switch off, only the leakage held the common mode of RFP and RFN, and the first runs stopped with 'timestep too small' on rfp. The capacitance cterm from each coil end to VSS holds it now.

Supply sweep at low rails
    Swept to 1.0 V, the supply at ss_cold failed gmin and source stepping below about 1.2 V and fell back to transient operating points. The sweep ends at 1.25 V, and rdrop is taken at its last point at 0.5 mA, where the output is 0.4% (ff_hot) to 1.3% (ss_cold) under regulation. rdrop does not move the rectified rail, because the pass current at a fixed load does not depend on it.

Settling of the model run
    The model's own rail still moved by 1.2 mV between 2 to 3 us and 3 to 4 us at ss_cold after the start-up dip. The drift check compares the two halves of the last microsecond, where it is under 0.1 mV.
