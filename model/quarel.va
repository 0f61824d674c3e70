// QUAREL behavioural model

`include "constants.vams"
`include "disciplines.vams"

module quarel(RFP, RFN, VRECT, VOUT, PG, VSS);
    inout RFP, RFN, VRECT, VOUT, PG, VSS;
    electrical RFP, RFN, VRECT, VOUT, PG, VSS;
    electrical goal;

    // rectifier switches
    parameter real kon_p = 0.015 from (0:inf);      // P-side conductance per volt of drive above threshold, S/V
    parameter real vth_p = 1.6;                     // P-side drive threshold, V
    parameter real beta_p = 1.5 from (0:inf);       // P-side share of the switch voltage in its drive
    parameter real kon_n = 0.016 from (0:inf);      // N-side conductance per volt of drive above threshold, S/V
    parameter real vth_n = 1.7;                     // N-side drive threshold, V
    parameter real beta_n = 1.3 from (0:inf);       // N-side share of the switch voltage in its drive
    parameter real vsmooth = 0.17 from (0:inf);     // turn-on width of the drive, V
    parameter real gleak = 1e-12 from [0:inf);      // reverse leakage of each switch, S

    // rectifier capacitances
    parameter real cin = 1.24e-12 from [0:inf);     // between RFP and RFN, F
    parameter real cterm = 0.5e-12 from (0:inf);    // from each terminal to VSS, F

    // regulator
    parameter real vtarget = 1.098 from (0:inf);    // output at zero load, V
    parameter real rout = 1.4 from (0:inf);         // output resistance, Ohm
    parameter real rdrop = 310 from (0:inf);        // pass device in dropout, Ohm
    parameter real ismooth = 1e-6 from (0:inf);     // smoothing of the pass current, A
    parameter real iq = 8e-6 from [0:inf);          // quiescent current, A
    parameter real vq = 0.2 from (0:inf);           // rail at which the quiescent current sets in, V
    parameter real rfeedback = 500e3 from (0:inf);  // feedback divider, Ohm
    parameter real funity = 210e3 from (0:inf);     // loop unity-gain frequency, Hz

    // power good
    parameter real pg_fraction = 0.95 from (0:1);   // threshold over the target
    parameter real vpg = 5e-3 from (0:inf);         // threshold width, V

    real drive_p, drive_n, tau, iregulate, idropout, ipass;

    // smooth max(x, 0)
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    // switch conductance at a given drive
    analog function real conductance;
        input drive, kon, vth, vsmooth;
        real drive, kon, vth, vsmooth;
        conductance = kon * vsmooth * softplus((drive - vth) / vsmooth);
    endfunction

    analog begin
        // switches from each terminal to the rails
        // Each gate is coupled from the opposite terminal, so the coil voltage turns a switch on. The switch's own
        // voltage adds to its drive, because the terminal end is its source while it conducts.
        drive_p = V(RFP, RFN) + beta_p * V(RFP, VRECT);
        I(RFP, VRECT) <+ V(RFP, VRECT) * (conductance(drive_p, kon_p, vth_p, vsmooth) + gleak);
        drive_p = V(RFN, RFP) + beta_p * V(RFN, VRECT);
        I(RFN, VRECT) <+ V(RFN, VRECT) * (conductance(drive_p, kon_p, vth_p, vsmooth) + gleak);
        drive_n = V(RFN, RFP) + beta_n * V(VSS, RFP);
        I(VSS, RFP) <+ V(VSS, RFP) * (conductance(drive_n, kon_n, vth_n, vsmooth) + gleak);
        drive_n = V(RFP, RFN) + beta_n * V(VSS, RFN);
        I(VSS, RFN) <+ V(VSS, RFN) * (conductance(drive_n, kon_n, vth_n, vsmooth) + gleak);

        // input capacitance
        // The terminal capacitances hold the common mode of the coil while every switch is off.
        I(RFP, RFN) <+ cin * ddt(V(RFP, RFN));
        I(RFP, VSS) <+ cterm * ddt(V(RFP, VSS));
        I(RFN, VSS) <+ cterm * ddt(V(RFN, VSS));

        // target through the dominant pole
        // The lag node has a conductance of 1 S, so its capacitance in farads is the time constant in seconds.
        tau = 1 / (2 * `M_PI * funity);
        I(goal, VSS) <+ V(goal, VSS) - vtarget + tau * ddt(V(goal, VSS));

        // pass device, which only sources
        iregulate = V(goal, VOUT) / rout;
        idropout = V(VRECT, VOUT) / rdrop;
        ipass = 0.5 * (iregulate + idropout - sqrt(pow(iregulate - idropout, 2) + pow(ismooth, 2)));
        I(VRECT, VOUT) <+ ismooth * softplus(ipass / ismooth);

        // quiescent current and feedback divider
        I(VRECT, VSS) <+ iq * tanh(V(VRECT, VSS) / vq);
        I(VOUT, VSS) <+ V(VOUT, VSS) / rfeedback;

        // power good
        V(PG, VSS) <+ V(VOUT, VSS) * 0.5 * (1 + tanh((V(VOUT, VSS) - pg_fraction * vtarget) / vpg));
    end
endmodule
