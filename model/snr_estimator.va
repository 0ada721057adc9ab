`include "constants.vams"
`include "disciplines.vams"

module snr_estimator_model(VDD, VSS, PD, VSP, VSN, IREF, CHOP, OUTP, OUTN);
    inout VDD, VSS, PD, VSP, VSN, IREF, CHOP, OUTP, OUTN;
    electrical VDD, VSS, PD, VSP, VSN, IREF, CHOP, OUTP, OUTN;
    electrical va, x, y;

    // converter, x = gx*Idc + x0 through one pole
    parameter real vreft_ratio = 0.0556 from (0:1);
    parameter real r_pd = 100 from (0:inf);
    parameter real gx = 3000 from (0:inf);
    parameter real x0 = 0;
    parameter real fx = 20e3 from (0:inf);

    // squarer, num = kq*va^2*(1 - cq*va^2) after one pole on va
    parameter real r_in = 500e3 from (0:inf);
    parameter real kq = 1e-6 from (0:inf);
    parameter real cq = 0;
    parameter real fq = 25e6 from (0:inf);

    // divider, kd*x*y = num with a crossover of fd at x = xd
    parameter real kd = 1e-5 from (0:inf);
    parameter real fd = 70e3 from (0:inf);
    parameter real xd = 6e-3 from (0:inf);
    parameter real y_max = 0.6;
    parameter real y_min = -0.4;
    parameter real y_offset = 0;

    // averager and references
    parameter real vcmy_ratio = 0.611 from (0:1);
    parameter real r_avg = 1e6 from (0:inf);
    parameter real tau_avg = 10e-6 from (0:inf);
    parameter real r_iref = 70e3 from (0:inf);

    // the divider's state is a voltage on a fixed 1 pF, and its clamp is stiff
    // enough that the integrator current at the largest numerator moves it by
    // under a millivolt past its range
    parameter real c_state = 1e-12;
    parameter real g_clamp = 1e-2;
    parameter real v_knee = 1e-3;

    // a leak far below the loop's conductance gives the dark operating point
    parameter real g_leak = 1e-15;

    real vdd, vreft, vcmy, idc, num, gain, c_avg;

    analog function real ramp;
        input z, knee;
        real z, knee;
        ramp = 0.5 * z * (1 + tanh(z / knee));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vreft = vreft_ratio * vdd;
        vcmy = vcmy_ratio * vdd;

        // converter
        I(PD, VSS) <+ (V(PD, VSS) - vreft) / r_pd;
        idc = (vreft - V(PD, VSS)) / r_pd;
        I(x, VSS) <+ 1e-6 * (V(x, VSS) - gx * idc - x0);
        I(x, VSS) <+ 1e-6 * ddt(V(x, VSS)) / (2 * `M_PI * fx);

        // squarer
        I(VSP, VSN) <+ V(VSP, VSN) / r_in;
        I(va, VSS) <+ 1e-6 * (V(va, VSS) - V(VSP, VSN));
        I(va, VSS) <+ 1e-6 * ddt(V(va, VSS)) / (2 * `M_PI * fq);
        num = kq * V(va, VSS) * V(va, VSS) * (1 - cq * V(va, VSS) * V(va, VSS));

        // divider
        gain = 2 * `M_PI * fd / (kd * xd);
        I(y, VSS) <+ c_state * ddt(V(y, VSS));
        I(y, VSS) <+ -c_state * gain * (num - kd * V(x, VSS) * (V(y, VSS) - y_offset));
        I(y, VSS) <+ g_leak * V(y, VSS);
        I(y, VSS) <+ g_clamp * (ramp(V(y, VSS) - y_max, v_knee) - ramp(y_min - V(y, VSS), v_knee));

        // averager
        c_avg = tau_avg / r_avg;
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vcmy - V(y, VSS)) / r_avg + c_avg * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vcmy) / r_avg + c_avg * ddt(V(OUTN, VSS));

        // reference pin
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
    end
endmodule
