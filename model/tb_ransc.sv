// tb_ransc: self-checking Icarus testbench of the real-number model (make model-test).
// Steady state against the closed forms over loads and supplies, input charge against
// charge conservation, and an output that is a number from time zero through a ramp.
`timescale 1ns / 1fs

module tb_ransc;
    localparam real CF = 21.6e-12, CR = 76.0e-12, CL = 10.0e-12;
    localparam real RS = 10.0e3, RVIN = 0.5, TD = 45.0e-9, IQ = 0.25e-6;
    localparam real TOL_EXACT = 20.0e-6;   // V: the model steps exactly; only rounding remains
    localparam real TOL_LIMIT = 0.02;      // of the drop: CRES = 200 CFLY stands for infinity (1% off)

    real vin = 0.0, iload = 0.0, vin_ramp = 0.0;
    logic ph1, ph1_big, ph1_ramp;
    real vout, iin, vavg, ripple, eff;
    real vout_big, iin_big, vavg_big, ripple_big, eff_big;
    real vout_ramp, iin_ramp, vavg_ramp, ripple_ramp, eff_ramp;
    int failures = 0;

    // the product's capacitances, no plate parasitics, switches of no resistance (charge
    // shared at once, section 3.3): the exact closed form holds
    ransc #(.CFLY(CF), .CRES(CR), .CLOAD(CL), .CPT(0.0), .CPB(0.0), .RSW(0.0), .F0(1.0e6), .FV(0.3),
            .TDEAD(TD), .IQ0(IQ), .IQV(0.1e-6))
        dut (.VIN(vin), .VSS(0.0), .IBIAS(50.0e-9), .TRIM(3'd4), .ILOAD(iload), .VOUT(vout), .PH1(ph1),
             .IIN_AVG(iin), .VOUT_AVG(vavg), .RIPPLE(ripple), .EFFICIENCY(eff));

    // a reservoir 200 times the flying capacitance, no dead time and switches of RS at 1.2 V:
    // near the limit VIN/2 - I coth(1/(4 f R CFLY)) / (8 CFLY f), which is VIN/2 - I/(8 CFLY f)
    // for R -> 0 and VIN/2 - I R/2 for R CFLY >> 1/f
    ransc #(.CFLY(CF), .CRES(200.0 * CF), .CLOAD(0.0), .CPT(0.0), .CPB(0.0), .RSW(RS), .RV(RVIN),
            .F0(1.0e6), .TDEAD(0.0))
        big (.VIN(vin), .VSS(0.0), .IBIAS(50.0e-9), .TRIM(3'd4), .ILOAD(iload), .VOUT(vout_big),
             .PH1(ph1_big), .IIN_AVG(iin_big), .VOUT_AVG(vavg_big), .RIPPLE(ripple_big),
             .EFFICIENCY(eff_big));

    // default parameters, from VIN = 0 up a ramp
    ransc ramp (.VIN(vin_ramp), .VSS(0.0), .IBIAS(50.0e-9), .TRIM(3'd4), .ILOAD(5.0e-6),
                .VOUT(vout_ramp), .PH1(ph1_ramp), .IIN_AVG(iin_ramp), .VOUT_AVG(vavg_ramp),
                .RIPPLE(ripple_ramp), .EFFICIENCY(eff_ramp));

    // the clock as the model runs it, from phase 1's rising edges
    real t_rise = 0.0, period = 0.0;
    always @(posedge ph1) begin
        period = ($realtime - t_rise) * 1.0e-9;
        t_rise = $realtime;
    end

    // the output is a number at every change, from time zero
    always @(vout or vout_big or vout_ramp)
        if (vout != vout || vout_big != vout_big || vout_ramp != vout_ramp) begin
            $display("FAIL at %0t ns: an output is not a number", $realtime);
            failures++;
        end

    function automatic real closed_exact(input real v, input real i, input real t);
        real co, cn, tp, v1;
        co = CR + CL;
        cn = co + 2.0 * CF;
        tp = t / 2.0 - TD;
        v1 = v / 2.0 - ((co - 2.0 * CF) * tp / cn + TD) * i / (4.0 * CF);
        return (tp * (v1 - i * tp / (2.0 * cn)) + TD * (v1 - i * tp / cn - i * TD / (2.0 * co))) / (t / 2.0);
    endfunction

    function automatic real coth(input real x);
        return (1.0 + $exp(-2.0 * x)) / (1.0 - $exp(-2.0 * x));
    endfunction

    task automatic check(input string what, input real got, input real want, input real tol);
        if (got != got || (got - want > tol) || (want - got > tol)) begin
            $display("FAIL %s: %.7f, expected %.7f within %.7f", what, got, want, tol);
            failures++;
        end else
            $display("ok   %s: %.7f (expected %.7f)", what, got, want);
    endtask

    // settled: the period means of both instances agree within 1 uV over the last 20 periods
    task automatic settle();
        real earlier, earlier_big;
        #600000;
        earlier = vavg;
        earlier_big = vavg_big;
        #20000;
        if (vavg - earlier > 1.0e-6 || earlier - vavg > 1.0e-6
            || vavg_big - earlier_big > 1.0e-6 || earlier_big - vavg_big > 1.0e-6) begin
            $display("FAIL not settled: %.7f then %.7f; %.7f then %.7f", earlier, vavg, earlier_big, vavg_big);
            failures++;
        end
    endtask

    real f_big, r_big, drop_want, drop_got;
    initial begin
        for (int s = 0; s < 3; s++) for (int l = 0; l < 3; l++) begin
            vin = 1.08 + 0.12 * s;                                      // 1.08, 1.2, 1.32 V
            iload = (l == 0) ? 0.5e-6 : (l == 1) ? 5.0e-6 : 20.0e-6;   // light, typical, heavy
            settle();
            check($sformatf("exact form, %.2f V, %.1f uA: VOUT mean", vin, iload * 1e6), vavg,
                  closed_exact(vin, iload, period), TOL_EXACT);
            check($sformatf("charge, %.2f V, %.1f uA: input current (uA)", vin, iload * 1e6), iin * 1e6,
                  (iload / 2.0 + IQ + 0.1e-6 * (vin - 1.2)) * 1e6, 1.0e-4);
            f_big = 1.0e6;
            r_big = RS * (1.0 + RVIN * (vin - 1.2));
            drop_want = iload * coth(1.0 / (4.0 * f_big * r_big * CF)) / (8.0 * CF * f_big);
            drop_got = vin / 2.0 - vavg_big;
            check($sformatf("limit form, %.2f V, %.1f uA: drop (mV)", vin, iload * 1e6), drop_got * 1e3,
                  drop_want * 1e3, TOL_LIMIT * drop_want * 1e3);
            check($sformatf("charge through the switches, %.2f V, %.1f uA: input current (uA)", vin, iload * 1e6),
                  iin_big * 1e6, iload / 2.0 * 1e6, 1.0e-4);
        end
        check("clock at 1.32 V (MHz)", 1.0e-6 / period, 1.0 + 0.3 * 0.12, 1.0e-5);
        // the ramp: 0 to 1.2 V in 5 us, then the output within 10% of the half input
        repeat (500) begin
            #10;
            vin_ramp = vin_ramp + 1.2 / 500;
        end
        #200000;
        if (vout_ramp < 0.0) begin
            $display("FAIL ramp: VOUT %.4f below VSS", vout_ramp);
            failures++;
        end
        check("ramp: VOUT mean after 200 us", vavg_ramp, 0.6, 0.06);
        if (failures) $fatal(1, "tb_ransc: %0d check(s) failed", failures);
        $display("tb_ransc: all checks passed");
        $finish;
    end
endmodule
