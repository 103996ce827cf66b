// probe: runs the model at one condition until its period mean settles and prints the
// figures of the last period as `name = value`. Every parameter comes from the command line
// (iverilog -Pprobe.NAME=...), the condition from plusargs (+vin= +iload= +trim= +ibias=);
// ransc/model.py drives it for the model bench and the long records.
`timescale 1ns / 1fs

module probe #(
    parameter real CFLY = 0.0, CRES = 0.0, CLOAD = 0.0, CPT = 0.0, CPB = 0.0, RSW = 0.0, RV = 0.0,
    parameter real F0 = 0.0, FA = 0.0, FV = 0.0, TDEAD = 0.0, IQ0 = 0.0, IQV = 0.0
);
    localparam real WINDOW_NS = 20000.0;   // settling is judged over 20 us windows
    localparam int  MAX_WINDOWS = 250;     // 5 ms of model time at most
    localparam real SETTLED = 1.0e-6;      // V, change of the period mean over a window

    real vin, iload, ibias = 50.0e-9;
    int trim;
    logic ph1;
    real vout, iin, vavg, ripple, eff;

    ransc #(.CFLY(CFLY), .CRES(CRES), .CLOAD(CLOAD), .CPT(CPT), .CPB(CPB), .RSW(RSW), .RV(RV), .F0(F0),
            .FA(FA), .FV(FV), .TDEAD(TDEAD), .IQ0(IQ0), .IQV(IQV))
        dut (.VIN(vin), .VSS(0.0), .IBIAS(ibias), .TRIM(trim[2:0]), .ILOAD(iload), .VOUT(vout), .PH1(ph1),
             .IIN_AVG(iin), .VOUT_AVG(vavg), .RIPPLE(ripple), .EFFICIENCY(eff));

    real t_rise = 0.0, period = 0.0;
    always @(posedge ph1) begin
        period = ($realtime - t_rise) * 1.0e-9;
        t_rise = $realtime;
    end

    real earlier;
    int n, calm;
    initial begin
        if (!$value$plusargs("vin=%f", vin) || !$value$plusargs("iload=%f", iload)
            || !$value$plusargs("trim=%d", trim))
            $fatal(1, "probe: +vin=, +iload= and +trim= are required");
        void'($value$plusargs("ibias=%f", ibias));
        if (CFLY <= 0.0 || CRES <= 0.0 || F0 <= 0.0 || FA <= 0.0)
            $fatal(1, "probe: CFLY, CRES, F0 and FA must be given (-Pprobe.NAME=value)");
        if (trim < 0 || trim > 7) $fatal(1, "probe: trim %0d is not a 3-bit code", trim);
        earlier = -1.0;
        n = 0;
        calm = 0;
        while (calm < 2) begin   // two windows in a row within SETTLED
            #(WINDOW_NS);
            n++;
            if (n > MAX_WINDOWS) $fatal(1, "probe: the period mean has not settled in %0d us", n * 20);
            calm = (vavg - earlier < SETTLED && earlier - vavg < SETTLED) ? calm + 1 : 0;
            earlier = vavg;
        end
        // the parameters as compiled, for ransc/model.py to compare with those it gave
        $display("CFLY = %.17g", CFLY);
        $display("CRES = %.17g", CRES);
        $display("CLOAD = %.17g", CLOAD);
        $display("CPT = %.17g", CPT);
        $display("CPB = %.17g", CPB);
        $display("RSW = %.17g", RSW);
        $display("RV = %.17g", RV);
        $display("F0 = %.17g", F0);
        $display("FA = %.17g", FA);
        $display("FV = %.17g", FV);
        $display("TDEAD = %.17g", TDEAD);
        $display("IQ0 = %.17g", IQ0);
        $display("IQV = %.17g", IQV);
        $display("vout_avg = %.9g", vavg);
        $display("ripple = %.9g", ripple);
        $display("iin_avg = %.9g", iin);
        $display("efficiency = %.9g", eff);
        $display("freq = %.9g", 1.0 / period);
        $finish;
    end
endmodule
