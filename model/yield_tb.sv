// yield_tb: calibration yield bench, N calibrations of the amplifier model in one simulation.
//
// trim_sar + pegged_ota_model (DT_NS = 1) + sa_latch_model, as tb/sar_tb.sv wires them, run
// once per draw. For `make yield` (sweeps/yield.py); not a sign-off bench.
//
//   iverilog -g2012 -s yield_tb -P yield_tb.LSB_P=... (any model parameter, same names)
//            -P yield_tb.VN_RMS=... -P yield_tb.SEED=...   (the latch's noise and its seed)
//            model/yield_tb.sv model/pegged_ota_model.sv model/sa_latch_model.sv rtl/trim_sar.sv
//   vvp -n yield_tb.vvp +draws=IN +out=OUT
//
// IN: one draw a line, "index vos voff lsb_p lsb_n" (volts; the raw offset at code 0, the
// latch's offset as sa_latch_model adds it at the amplifier's output, and this die's LSB for
// positive and negative codes); lines starting with # are skipped, any other line that does
// not hold five numbers stops the bench.
//
// The die's LSB: the model's LSB_P and LSB_N are parameters, fixed for the whole run (the
// corner's nominal figures); the die's own are not. The model adds the trim as
//   Vtrim + Vhalf = code * LSB(code's sign) + (cal ? (t5 ? -HALF * LSB_N : +HALF * LSB_P) : 0)
// to its raw offset vos, so the bench feeds it vos + dtrim, where dtrim is that same sum
// with (lsb_p - LSB_P) and (lsb_n - LSB_N) in place of the LSBs. The model's total offset is
// then the die's, exactly: vos + code * lsb(code's sign) + the die's half cell while cal; a
// die at the nominal LSBs has dtrim = 0. The code moves only while eq is high (trim_sar R5),
// so dtrim's one extra delta cycle reaches no integration.
//
// OUT: a header of # lines, then one line per draw, in order:
//   index vos voff lsb_p lsb_n code t5 after_v done_ns status
//   code     signed trim code, t5 ? +mag : -mag (t5 apart: it tells -0 from +0)
//   after_v  |vos + code * lsb|, with lsb_p for positive codes and lsb_n for negative ones
//            (the die's; cal is low after done, so the half-unit cell is off)
//   done_ns  done's rise less pg's rise
//   status   ok; timeout (done not high within DONE_CYCLES clock rises of pg); xcode (the
//            code holds X or Z at done). A failed draw is written, never dropped.
// The last line is "# end draws=N failed=M". Limits are counts (clock rises, draws), not
// seconds. The header carries t_int_ns: the time from each eq fall to the next lclk rise
// (the open-loop integration before the latch fires), equal at every decision or reported.

`timescale 1ns / 1ps

module yield_tb;

    // model parameters, passed through unchanged (pegged_ota_model's names and defaults)
    parameter real A0      = 1400.0;
    parameter real GBW_HZ  = 40.0e6;
    parameter real FP2_HZ  = 120.0e6;
    parameter real SR_VPUS = 60.0;
    parameter real VOD_MAX = 1.0;
    parameter real VOD_MIN = -1.0;
    parameter real LSB_P   = 0.45e-3;   // the model's (nominal); each die's comes with its draw
    parameter real LSB_N   = 0.45e-3;
    parameter real HALF    = 0.5;
    parameter real CIN_F   = 0.5e-12;
    // the latch's noise per decision, V rms at the amplifier's output, and its seed
    parameter real    VN_RMS = 0.0;
    parameter integer SEED   = 1;
    // the bench's own
    localparam real    DT_NS       = 1.0;    // model step: enough for the open-loop ramps
    localparam real    TCLK_NS     = 500.0;  // 2 MHz calibration clock
    localparam integer DONE_CYCLES = 24;     // done within 18 cycles of pg by design
    localparam integer PG_LOW_CYCLES = 2;    // pg low before each draw

    logic       clk = 1'b0, pg = 1'b0;
    logic       q;
    logic [5:0] trim;
    logic       done, cal, eq, lclk;
    real        vos = 0.0, voff = 0.0, vod;
    real        lsb_p = LSB_P, lsb_n = LSB_N;   // this die's LSBs
    real        dtrim, vos_model;
    integer     code_now;

    // the die's trim less the model's (see the header): zero at the nominal LSBs
    always @* begin
        if ($isunknown(trim) || $isunknown(cal)) begin
            dtrim = 0.0;
        end else begin
            code_now = trim[5] ? $signed({1'b0, trim[4:0]}) : -$signed({1'b0, trim[4:0]});
            dtrim = ((code_now > 0) ? code_now * (lsb_p - LSB_P) : code_now * (lsb_n - LSB_N))
                  + (cal ? (trim[5] ? -HALF * (lsb_n - LSB_N) : HALF * (lsb_p - LSB_P)) : 0.0);
        end
        vos_model = vos + dtrim;
    end

    pegged_ota_model #(
        .A0(A0), .GBW_HZ(GBW_HZ), .FP2_HZ(FP2_HZ), .SR_VPUS(SR_VPUS), .VOD_MAX(VOD_MAX),
        .VOD_MIN(VOD_MIN), .LSB_P(LSB_P), .LSB_N(LSB_N), .HALF(HALF), .CIN_F(CIN_F),
        .DT_NS(DT_NS)
    ) amp (.vid(0.0), .vos(vos_model), .trim(trim), .cal(cal), .eq(eq), .vod(vod));

    sa_latch_model #(.VN_RMS(VN_RMS), .SEED(SEED)) lat (
        .vod(vod), .voff(voff), .lclk(lclk), .q(q));

    // the background trim off (bgen, bgwin low): the foreground calibration alone
    trim_sar sar (.clk(clk), .pg(pg), .cmp(q), .bgen(1'b0), .bgwin(1'b0), .trim(trim), .done(done),
                  .cal(cal), .eq(eq), .lclk(lclk), .bgbusy());

    always #(TCLK_NS / 2.0) clk = ~clk;

    // integration time: each eq fall to the next lclk rise
    realtime t_eq_fall = -1.0;
    real     t_int_min = 1.0e30, t_int_max = -1.0;
    always @(negedge eq) t_eq_fall = $realtime;
    realtime t_done = -1.0;
    always @(posedge done) t_done = $realtime;
    always @(posedge lclk) begin
        if (t_eq_fall >= 0.0) begin
            if ($realtime - t_eq_fall < t_int_min) t_int_min = $realtime - t_eq_fall;
            if ($realtime - t_eq_fall > t_int_max) t_int_max = $realtime - t_eq_fall;
        end
    end

    integer  fin, fout, nread, idx, ndraw, nfail, k, code;
    real     r_vos, r_voff, r_lsb_p, r_lsb_n, after;
    realtime t_pg;
    string   fin_name, fout_name, status, line;

    initial begin
        if (!$value$plusargs("draws=%s", fin_name) || !$value$plusargs("out=%s", fout_name)) begin
            $display("yield_tb: give +draws=FILE and +out=FILE");
            $fatal(1);
        end
        fin = $fopen(fin_name, "r");
        if (fin == 0) begin
            $display("yield_tb: cannot read %s", fin_name);
            $fatal(1);
        end
        fout = $fopen(fout_name, "w");
        if (fout == 0) begin
            $display("yield_tb: cannot write %s", fout_name);
            $fatal(1);
        end
        $fdisplay(fout, "# generated by model/yield_tb.sv (make yield); draws from %s", fin_name);
        $fdisplay(fout, "# A0=%.9e GBW_HZ=%.9e FP2_HZ=%.9e SR_VPUS=%.9e VOD_MAX=%.9e VOD_MIN=%.9e",
                  A0, GBW_HZ, FP2_HZ, SR_VPUS, VOD_MAX, VOD_MIN);
        $fdisplay(fout, "# LSB_P=%.9e LSB_N=%.9e HALF=%.6f DT_NS=%.3f VN_RMS=%.9e SEED=%0d",
                  LSB_P, LSB_N, HALF, DT_NS, VN_RMS, SEED);
        $fdisplay(fout, "# index vos voff lsb_p lsb_n code t5 after_v done_ns status");
        ndraw = 0;
        nfail = 0;
        while (!$feof(fin)) begin
            line = "";
            nread = $fgets(line, fin);
            if (nread <= 0 || line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            if ($sscanf(line, "%d %f %f %f %f", idx, r_vos, r_voff, r_lsb_p, r_lsb_n) != 5) begin
                $display("yield_tb: unreadable line in %s: %s", fin_name, line);
                $fatal(1);
            end
            // one calibration: pg low (the code holds), inputs set, pg high, done or timeout
            @(negedge clk);
            pg = 1'b0;
            repeat (PG_LOW_CYCLES) @(negedge clk);
            if (!(r_lsb_p > 0.0) || !(r_lsb_n > 0.0)) begin
                $display("yield_tb: an LSB is not positive in %s: %s", fin_name, line);
                $fatal(1);
            end
            vos   = r_vos;
            voff  = r_voff;
            lsb_p = r_lsb_p;
            lsb_n = r_lsb_n;
            #(TCLK_NS / 4.0);
            pg     = 1'b1;
            t_pg   = $realtime;
            t_done = -1.0;
            k = 0;
            while (done !== 1'b1 && k < DONE_CYCLES) begin
                @(posedge clk);
                k = k + 1;
            end
            #1;
            status = "ok";
            code = 0;
            after = -1.0;
            if (done !== 1'b1) begin
                status = "timeout";
            end else if ($isunknown(trim)) begin
                status = "xcode";
            end else begin
                code  = trim[5] ? $signed({1'b0, trim[4:0]}) : -$signed({1'b0, trim[4:0]});
                after = r_vos + ((code > 0) ? code * r_lsb_p : code * r_lsb_n);
                if (after < 0.0) after = -after;
            end
            if (status != "ok") nfail = nfail + 1;
            $fdisplay(fout, "%0d %.9e %.9e %.9e %.9e %0d %0d %.9e %.3f %s", idx, r_vos, r_voff,
                      r_lsb_p, r_lsb_n, code,
                      (trim[5] === 1'b1) ? 1 : 0, after,
                      (t_done < t_pg) ? -1.0 : (t_done - t_pg), status);
            ndraw = ndraw + 1;
        end
        $fdisplay(fout, "# t_int_ns min=%.3f max=%.3f", t_int_min, t_int_max);
        $fdisplay(fout, "# end draws=%0d failed=%0d", ndraw, nfail);
        $fclose(fout);
        $fclose(fin);
        $finish;
    end

endmodule
