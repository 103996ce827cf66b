// ransc: real-number model of RANSC, the 2:1 interleaved switched-capacitor step-down
// converter, stepped phase by phase with the charge-sharing equations of T. Hirose, T. Asai,
// Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for Subthreshold MOS LSIs",
// sections 3.3 and 3.4. In every phase both branches conduct: one flying
// capacitor in series (VIN..VOUT), the other in parallel (VOUT..VSS), each sharing its charge
// with the reservoir and the load capacitance through the resistance of its two switches.
// The parameters are fitted by the model bench (ransc/model.py) from block simulations; the
// defaults are round design values, not a fit.
`timescale 1ns / 1fs

module ransc #(
    parameter real CFLY   = 21.6e-12,  // F, flying capacitance of one branch
    parameter real CRES   = 76.0e-12,  // F, reservoir on VOUT
    parameter real CLOAD  = 10.0e-12,  // F, the supplied domain's own capacitance
    parameter real CPT    = 60.0e-15,  // F, top plate (CT) to ground
    parameter real CPB    = 150.0e-15, // F, bottom plate (CB) to ground
    parameter real RSW    = 3.0e3,     // Ohm, a branch's two conducting switches in series at 1.2 V
    parameter real RV     = -2.0,      // 1/V, relative change of RSW per volt of VIN
    parameter real F0     = 1.0e6,     // Hz, clock at code 4, VIN = 1.2 V, IBIAS = 50 nA
    parameter real FA     = 14.0,      // the clock grows as (FA + code): the bias's fixed legs
    parameter real FV     = 0.0,       // 1/V, relative change of the clock per volt of VIN
    parameter real TDEAD  = 40.0e-9,   // s, every switch open at each phase boundary
    parameter real IQ0    = 0.0,       // A, input current of bias, ring, NOV and drivers at 1.2 V
    parameter real IQV    = 0.0,       // A/V, its change per volt of VIN
    parameter real VSTART = 0.6        // V, below this input the clock is taken as stopped
) (
    input  real        VIN,
    input  real        VSS,
    input  real        IBIAS,      // A, into the bias pin (50 nA nominal)
    input  logic [2:0] TRIM,
    input  real        ILOAD,      // A, drawn from VOUT
    output real        VOUT,
    output logic       PH1,        // phase 1: branch A series, branch B parallel
    output real        IIN_AVG,    // A, mean input current over the last whole period
    output real        VOUT_AVG,   // V, mean output over the last whole period
    output real        RIPPLE,     // V, peak to peak over the last whole period
    output real        EFFICIENCY  // VOUT_AVG ILOAD / (VIN IIN_AVG) over that period
);
    localparam real CO = CRES + CLOAD;                   // on VOUT with every switch open
    localparam real CN = CO + 2.0 * CFLY;                // on VOUT and both branches in a phase
    localparam int  NSUB = 32;                           // steps of a conducting interval
    localparam real T_STOPPED = 100.0e-9;                // s, step while the clock is stopped

    real vo = 0.0;                    // VOUT above VSS
    real vc_a = 0.0, vc_b = 0.0;      // the flying capacitors' voltages, top plate over bottom
    real qin = 0.0;                   // input charge since the period began
    real area = 0.0;                  // integral of VOUT since the period began
    real t_period = 0.0;              // s, time since the period began
    real vmin = 0.0, vmax = 0.0;

    initial begin
        VOUT = 0.0;
        PH1 = 1'b0;
        IIN_AVG = 0.0;
        VOUT_AVG = 0.0;
        RIPPLE = 0.0;
        EFFICIENCY = 0.0;
    end

    function automatic real vin_now();
        return VIN - VSS;
    endfunction

    // f = F0 (IBIAS / 50 nA) (FA + code) / (FA + 4) (1 + FV (VIN - 1.2))
    function automatic real clock_hz();
        return F0 * (IBIAS / 50.0e-9) * (FA + TRIM) / (FA + 4.0) * (1.0 + FV * (vin_now() - 1.2));
    endfunction

    function automatic real half_period();
        real h;
        h = 0.5 / clock_hz();
        if (h <= TDEAD) $fatal(1, "ransc: half period %g s is not longer than TDEAD %g s", h, TDEAD);
        return h;
    endfunction

    function automatic real iq();
        return IQ0 + IQV * (vin_now() - 1.2);
    endfunction

    // R = RSW (1 + RV (VIN - 1.2))
    function automatic real r_switch();
        real r;
        r = RSW * (1.0 + RV * (vin_now() - 1.2));
        return (r > 0.0) ? r : 0.0;
    endfunction

    // exp(-dt / tau), zero for tau = 0 (switches of no resistance share at once)
    function automatic real decay(input real dt, input real tau);
        return (tau > 0.0) ? $exp(-dt / tau) : 0.0;
    endfunction

    // the period's mean and extremes follow VOUT
    task automatic advance(input real dt, input real integral);
        area = area + integral;
        t_period = t_period + dt;
        if (vo < vmin) vmin = vo;
        if (vo > vmax) vmax = vo;
        VOUT = vo;
    endtask

    // Every switch open: the reservoir and the load capacitance alone carry the load.
    task automatic dead(input real dt);
        real v_before;
        v_before = vo;
        #(dt * 1.0e9);
        vo = vo - ILOAD * dt / CO;
        if (vo < 0.0) vo = 0.0;          // a load cannot pull VOUT below VSS
        qin = qin + iq() * dt;
        advance(dt, 0.5 * (v_before + vo) * dt);
    endtask

    // Phase boundary, every switch still open: each branch's floating plate keeps its charge
    // while the other plate is driven. Entering series, the top goes to VIN and the bottom
    // rises, charging CPB through CFLY from VIN; entering parallel, the bottom goes to VSS and
    // the top falls, CPT giving its charge to CFLY.
    task automatic boundary(inout real vc_s, inout real vc_p);
        real v_in, v_bottom, vc_new;
        v_in = vin_now();
        v_bottom = CFLY * (v_in - vc_s) / (CFLY + CPB);
        vc_new = v_in - v_bottom;
        qin = qin + CFLY * (vc_new - vc_s) + CPT * (v_in - vc_s);
        vc_s = vc_new;
        vc_p = (CPT * v_in + CFLY * vc_p) / (CPT + CFLY);
    endtask

    // A phase conducting for dt. The series branch offers a = VIN - vc_s, the parallel one
    // b = vc_p, each to VOUT through R (section 3.3 with the switches' resistance):
    //   CFLY da/dt = -(a - vo)/R,  CFLY db/dt = -(b - vo)/R,  CO dvo/dt = (a + b - 2 vo)/R - ILOAD.
    // The difference d = a - b decays with R CFLY; e = (a + b)/2 - vo tends to
    // ILOAD R CFLY / CN with R CFLY CO / CN; the charge on VOUT's node,
    // CN vo + 2 CFLY e, falls by the load's. Each step is exact; VIN refills the series
    // capacitor by what its voltage gains, CFLY dV, and the quiescent current flows.
    task automatic conduct(input real dt, inout real vc_s, inout real vc_p);
        real v_in, r, step, a, b, d, e, e_end, q, k_d, k_e, tau_e, v_before, e_area;
        step = dt / NSUB;
        repeat (NSUB) begin
            v_before = vo;
            #(step * 1.0e9);
            v_in = vin_now();
            r = r_switch();
            a = v_in - vc_s;
            b = vc_p;
            d = a - b;
            e = 0.5 * (a + b) - vo;
            q = CN * vo + 2.0 * CFLY * e;
            tau_e = r * CFLY * CO / CN;
            e_end = ILOAD * r * CFLY / CN;
            k_d = decay(step, r * CFLY);
            k_e = decay(step, tau_e);
            e_area = e_end * step + (e - e_end) * tau_e * (1.0 - k_e);   // integral of e over the step
            d = d * k_d;
            e = e_end + (e - e_end) * k_e;
            vo = (q - ILOAD * step - 2.0 * CFLY * e) / CN;
            if (vo < 0.0) vo = 0.0;
            a = vo + e + 0.5 * d;
            b = vo + e - 0.5 * d;
            qin = qin + CFLY * ((v_in - a) - vc_s) + iq() * step;
            vc_s = v_in - a;
            vc_p = b;
            advance(step, ((q - 0.5 * ILOAD * step) * step - 2.0 * CFLY * e_area) / CN);
        end
    endtask

    // The figures of the period that has just ended; a new one begins.
    task automatic close_period();
        if (t_period > 0.0) begin
            IIN_AVG = qin / t_period;
            VOUT_AVG = area / t_period;
            RIPPLE = vmax - vmin;
            EFFICIENCY = (IIN_AVG > 0.0) ? VOUT_AVG * ILOAD / (vin_now() * IIN_AVG) : 0.0;
        end
        qin = 0.0;
        area = 0.0;
        t_period = 0.0;
        vmin = VOUT;
        vmax = VOUT;
    endtask

    real half;
    always begin
        if (vin_now() < VSTART || IBIAS <= 0.0) begin
            PH1 = 1'b0;
            dead(T_STOPPED);
            close_period();
        end else begin
            half = half_period();
            // phase 1: branch A series, branch B parallel
            close_period();
            dead(TDEAD);
            PH1 = 1'b1;
            boundary(vc_a, vc_b);
            conduct(half - TDEAD, vc_a, vc_b);
            // phase 2: branch B series, branch A parallel
            PH1 = 1'b0;
            half = half_period();
            dead(TDEAD);
            boundary(vc_b, vc_a);
            conduct(half - TDEAD, vc_b, vc_a);
        end
    end
endmodule
