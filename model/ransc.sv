// ransc: real-number model of RANSC, the 2:1 interleaved switched-capacitor step-down
// converter, stepped phase by phase with the charge-sharing equations of T. Hirose, T. Asai,
// Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for Subthreshold MOS LSIs",
// sections 3.3 and 3.4. At every phase boundary both branches move (design review R12):
// one flying capacitor enters series (VIN..VOUT), the other parallel (VOUT..VSS), and both
// share charge with the reservoir and the load capacitance. The parameters are fitted by
// the model bench (ransc/model.py) from block simulations; the defaults are round design
// values, not a fit.
`timescale 1ns / 1fs

module ransc #(
    parameter real CFLY   = 21.6e-12,  // F, flying capacitance of one branch
    parameter real CRES   = 76.0e-12,  // F, reservoir on VOUT
    parameter real CLOAD  = 10.0e-12,  // F, the supplied domain's own capacitance
    parameter real CPT    = 60.0e-15,  // F, top plate (CT) to ground
    parameter real CPB    = 150.0e-15, // F, bottom plate (CB) to ground
    parameter real RFSL   = 0.0,       // Ohm, switch term: VOUT sits ILOAD RFSL below the shared node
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
    localparam real CN = CO + 2.0 * CFLY + CPT + CPB;    // on VOUT while a phase conducts
    localparam int  NSUB = 8;                            // steps of a conducting interval
    localparam real T_STOPPED = 100.0e-9;                // s, step while the clock is stopped

    real vo = 0.0;                    // the shared node, above VSS
    real vt_a = 0.0, vb_a = 0.0;      // branch A's top and bottom plates, above VSS
    real vt_b = 0.0, vb_b = 0.0;      // branch B's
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

    // VOUT follows the node less the switch term; the period's mean and extremes follow VOUT
    task automatic advance(input real dt, input real v_before);
        real v_after;
        v_after = vo - ILOAD * RFSL;
        area = area + 0.5 * (v_before + v_after) * dt;
        t_period = t_period + dt;
        if (v_after < vmin) vmin = v_after;
        if (v_after > vmax) vmax = v_after;
        VOUT = v_after;
    endtask

    // Every switch open: the reservoir and the load capacitance alone carry the load.
    task automatic dead(input real dt);
        real v_before;
        v_before = VOUT;
        #(dt * 1.0e9);
        vo = vo - ILOAD * dt / CO;
        if (vo < 0.0) vo = 0.0;          // a load cannot pull VOUT below VSS
        qin = qin + iq() * dt;
        advance(dt, v_before);
    endtask

    // Phase boundary: the series branch (top t_s, bottom b_s) goes VIN..VOUT, the parallel
    // branch (t_p, b_p) VOUT..VSS. The charge on VOUT's plates is kept (section 3.3):
    //   CO vo + CFLY (b_s - t_s) + CPB b_s + CFLY (t_p - b_p) + CPT t_p
    //     = CO V + CFLY (V - VIN) + CPB V + CFLY V + CPT V
    // and VIN gives the series top plate what it gains.
    task automatic share(inout real t_s, inout real b_s, inout real t_p, inout real b_p);
        real q, v_in, v_before;
        v_before = VOUT;
        v_in = vin_now();
        q = CO * vo + CFLY * (b_s - t_s) + CPB * b_s + CFLY * (t_p - b_p) + CPT * t_p;
        vo = (q + CFLY * v_in) / CN;
        qin = qin + (CFLY * (v_in - vo) + CPT * v_in) - (CFLY * (t_s - b_s) + CPT * t_s);
        t_s = v_in;
        b_s = vo;
        t_p = vo;
        b_p = 0.0;
        advance(0.0, v_before);
    endtask

    // A phase conducting for dt: the load drains VOUT's node (CN); VIN refills the series
    // capacitor by what its voltage gains, CFLY dV, and the quiescent current flows.
    task automatic conduct(input real dt, inout real t_s, inout real b_s, inout real t_p);
        real q, v_in, v_before, step;
        step = dt / NSUB;
        repeat (NSUB) begin
            v_before = VOUT;
            #(step * 1.0e9);
            v_in = vin_now();
            q = CN * vo - CFLY * t_s - ILOAD * step;       // node charge, series top at t_s
            vo = (q + CFLY * v_in) / CN;
            qin = qin + CFLY * ((v_in - vo) - (t_s - b_s)) + CPT * (v_in - t_s) + iq() * step;
            t_s = v_in;
            b_s = vo;
            t_p = vo;
            advance(step, v_before);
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
            share(vt_a, vb_a, vt_b, vb_b);
            conduct(half - TDEAD, vt_a, vb_a, vt_b);
            // phase 2: branch B series, branch A parallel
            PH1 = 1'b0;
            half = half_period();
            dead(TDEAD);
            share(vt_b, vb_b, vt_a, vb_a);
            conduct(half - TDEAD, vt_b, vb_b, vt_a);
        end
    end
endmodule
