// bgtrack_tb: the background trim (rtl/trim_sar.sv, bgen) on the amplifier's real-number model
// (model/pegged_ota_model.sv) and the behavioural latch (model/sa_latch_model.sv), driven by a
// schedule that benches/bgtrack.py writes: foreground calibrations and background windows, each
// with the die's raw offset and LSBs at that moment (the command interpolates them over the
// temperature from its transistor runs; this bench knows no temperature).
// Icarus 13, -g2012:
//   iverilog -g2012 -s bgtrack_tb -P bgtrack_tb.VOFF_IN=... -P bgtrack_tb.VN_IN=... \
//            -P bgtrack_tb.SEED=... -o bgtrack_tb.vvp \
//            model/bgtrack_tb.sv model/pegged_ota_model.sv model/sa_latch_model.sv rtl/trim_sar.sv
//   vvp -n bgtrack_tb.vvp +sched=IN +out=OUT
//
// IN, one command a line (lines starting with # are skipped; any other line that is not one of
// these stops the bench with $fatal):
//   case NAME                    a label, written with every result after it; a case need not
//                                calibrate (the code held from the last one carries on)
//   cal T VOS LSB_P LSB_N        pg low for 2 clk cycles, the die's values set, pg high; done
//                                within DONE_CYCLES clk rises
//   bgen 0|1                     the background mode's enable
//   win T VOS LSB_P LSB_N        one reset window of the converter: the die's values set while
//                                clk is low, bgwin rises there (a quarter period before the rise);
//                                it falls 150 ns after the third rise (W2, where bgbusy falls:
//                                the window and 100 ns after it, RTL header), while clk is high.
//                                The next window's bgwin rises in the next low phase, so windows
//                                follow each other every 3 clk cycles (1.5 us): the converter's
//                                dead time between windows is not simulated (eq clears the
//                                model's state at each decision's start)
// T (C) is carried through to OUT for the command's cross-check; volts for the rest.
//
// OUT: a header of # lines, then one line per case and per command that simulates, in order:
//   case NAME
//   cal NAME T CODE T5 DONE_NS STATUS       STATUS ok, timeout, xcode
//   win NAME K T CODE T5 NBUSY NLCLK        CODE: the held code after the window (1 ns after
//                                           bgwin's fall); NBUSY, NLCLK: bgbusy and lclk pulses
//                                           that started in the window (1 and 1 with bgen high)
// and "# g_meas N MIN MAX" (below), "# end windows=N cals=M". CODE is signed (t5 ? +mag : -mag),
// T5 apart (it tells -0 from +0); an unknown code bit writes CODE 99.
//
// The die's LSB: as model/yield_tb.sv. The model's LSB_P and LSB_N are parameters fixed for the
// run (its defaults); the die's LSBs change with temperature, so the bench feeds the model
// vos + dtrim, where dtrim is the die's trim less the model's for the code on trim and cal:
//   dtrim = code * (lsb(code's sign) - LSB(code's sign)) + (cal ? (t5 ? -HALF (lsb_n - LSB_N)
//                                                                  : +HALF (lsb_p - LSB_P)) : 0)
// The model's total offset is then the die's, exactly. trim moves at W0 and W2, where eq is high
// or the decision is already taken, so dtrim's one extra delta cycle reaches no integration.
//
// The decision's error, given referred to the amplifier's input (the command takes them from
// doc/yield.md), applied at the latch, which adds them at the amplifier's output:
//   voff   = VOFF_IN x G_DEC        the latch's offset
//   VN_RMS = VN_IN x G_DEC          its noise per decision (sa_latch_model, seeded by SEED)
// G_DEC, the model's gain over one decision's open-loop integration T (eq's fall to lclk's rise,
// one clock period; tb/sar_tb.sv's header derives it):
//   G_DEC = WGBW (T - 1/P2) (1 - exp(-P1 T)) / (P1 T),  WGBW = 2 pi GBW_HZ, P1 = WGBW / A0,
//   P2 = 2 pi FP2_HZ: 119.9 with the model's defaults (A0 1400, GBW 40 MHz, FP2 120 MHz, 500 ns).
// The bench measures the gain it actually has: at every lclk rise in a window, vod over the
// model's total offset (-ve while cal), where 20 uV < |offset| and |vod| < 0.5 V; "# g_meas" holds
// the count, least and largest. The command holds them to G_DEC within 1%.

`timescale 1ns / 1ps

module bgtrack_tb;

    // the model's defaults, passed so that G_DEC uses them
    parameter real A0      = 1400.0;
    parameter real GBW_HZ  = 40.0e6;
    parameter real FP2_HZ  = 120.0e6;
    parameter real LSB_P   = 0.45e-3;
    parameter real LSB_N   = 0.45e-3;
    parameter real HALF    = 0.5;
    parameter real DT_NS   = 1.0;       // the model's step (the yield runs' 1 ns; the command sets it)
    // the decision's error, at the amplifier's input (V), and the noise's seed
    parameter real    VOFF_IN = 0.0;
    parameter real    VN_IN   = 0.0;
    parameter integer SEED    = 1;

    localparam real    TCLK_NS     = 500.0;  // 2 MHz calibration clock
    localparam integer DONE_CYCLES = 24;     // done within 18 cycles of pg by design
    localparam real    PI    = 3.14159265358979;
    localparam real    WGBW  = 2.0 * PI * GBW_HZ;
    localparam real    P1    = WGBW / A0;
    localparam real    P2    = 2.0 * PI * FP2_HZ;
    localparam real    T_S   = TCLK_NS * 1.0e-9;
    localparam real    G_DEC = WGBW * (T_S - 1.0 / P2) * (1.0 - $exp(-P1 * T_S)) / (P1 * T_S);
    localparam real    VOFF  = VOFF_IN * G_DEC;
    localparam real    VN_RMS = VN_IN * G_DEC;

    logic       clk = 1'b0, pg = 1'b0, bgen = 1'b0, bgwin = 1'b0;
    logic       q;
    logic [5:0] trim;
    logic       done, cal, eq, lclk, bgbusy;
    real        vos = 0.0, vod;
    real        lsb_p = LSB_P, lsb_n = LSB_N;   // the die's LSBs now
    real        dtrim, vos_model;
    integer     code_now;

    // the die's trim less the model's (see the header)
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

    pegged_ota_model #(.A0(A0), .GBW_HZ(GBW_HZ), .FP2_HZ(FP2_HZ), .LSB_P(LSB_P), .LSB_N(LSB_N),
                       .HALF(HALF), .DT_NS(DT_NS))
        amp (.vid(0.0), .vos(vos_model), .trim(trim), .cal(cal), .eq(eq), .vod(vod));

    sa_latch_model #(.VN_RMS(VN_RMS), .SEED(SEED))
        lat (.vod(vod), .voff(VOFF), .lclk(lclk), .q(q));

    trim_sar sar (.clk(clk), .pg(pg), .cmp(q), .bgen(bgen), .bgwin(bgwin), .trim(trim),
                  .done(done), .cal(cal), .eq(eq), .lclk(lclk), .bgbusy(bgbusy));

    always #(TCLK_NS / 2.0) clk = ~clk;

    // pulses inside the running window, and the decision's gain
    integer n_busy = 0, n_lclk = 0, n_g = 0;
    real    g, g_min = 1.0e30, g_max = -1.0e30;
    always @(posedge bgbusy) n_busy = n_busy + 1;
    always @(posedge lclk) begin
        n_lclk = n_lclk + 1;
        if (bgbusy === 1'b1 && cal === 1'b1) begin
            if ((amp.vos_total > 20.0e-6 || amp.vos_total < -20.0e-6)
                && vod < 0.5 && vod > -0.5) begin
                g = -vod / amp.vos_total;
                n_g = n_g + 1;
                if (g < g_min) g_min = g;
                if (g > g_max) g_max = g;
            end
        end
    end

    realtime t_done = -1.0, t_pg;
    always @(posedge done) t_done = $realtime;

    function automatic integer code_of(input logic [5:0] t);
        code_of = $isunknown(t) ? 99 : (t[5] ? $signed({1'b0, t[4:0]}) : -$signed({1'b0, t[4:0]}));
    endfunction

    integer fin, fout, nread, n_win = 0, n_cal = 0, k_win = 0, b, k;
    real    r_t, r_vos, r_lsb_p, r_lsb_n;
    string  fin_name, fout_name, line, cmd, case_name = "none", status;

    task automatic bad_line(input string why);
        $display("bgtrack_tb: %s in %s: %s", why, fin_name, line);
        $fatal(1);
    endtask

    task automatic set_die;
        if (!(r_lsb_p > 0.0) || !(r_lsb_n > 0.0)) bad_line("an LSB is not positive");
        vos   = r_vos;
        lsb_p = r_lsb_p;
        lsb_n = r_lsb_n;
    endtask

    initial begin
        if (!$value$plusargs("sched=%s", fin_name) || !$value$plusargs("out=%s", fout_name)) begin
            $display("bgtrack_tb: give +sched=FILE and +out=FILE");
            $fatal(1);
        end
        fin = $fopen(fin_name, "r");
        if (fin == 0) begin
            $display("bgtrack_tb: cannot read %s", fin_name);
            $fatal(1);
        end
        fout = $fopen(fout_name, "w");
        if (fout == 0) begin
            $display("bgtrack_tb: cannot write %s", fout_name);
            $fatal(1);
        end
        $fdisplay(fout, "# generated by model/bgtrack_tb.sv (benches/bgtrack.py); schedule %s", fin_name);
        $fdisplay(fout, "# A0=%.9e GBW_HZ=%.9e FP2_HZ=%.9e LSB_P=%.9e LSB_N=%.9e HALF=%.6f",
                  A0, GBW_HZ, FP2_HZ, LSB_P, LSB_N, HALF);
        $fdisplay(fout, "# G_DEC=%.6f DT_NS=%.3f VOFF_IN=%.9e VN_IN=%.9e VOFF=%.9e VN_RMS=%.9e SEED=%0d",
                  G_DEC, DT_NS, VOFF_IN, VN_IN, VOFF, VN_RMS, SEED);
        while (!$feof(fin)) begin
            line = "";
            nread = $fgets(line, fin);
            if (nread <= 0 || line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            cmd = "";
            if ($sscanf(line, "%s", cmd) != 1) bad_line("no command");
            if (cmd == "case") begin
                if ($sscanf(line, "case %s", case_name) != 1) bad_line("no case name");
                k_win = 0;
                $fdisplay(fout, "case %s", case_name);
            end else if (cmd == "bgen") begin
                if ($sscanf(line, "bgen %d", b) != 1 || (b != 0 && b != 1)) bad_line("bgen not 0 or 1");
                @(negedge clk);
                bgen = b[0];
            end else if (cmd == "cal") begin
                if ($sscanf(line, "cal %f %f %f %f", r_t, r_vos, r_lsb_p, r_lsb_n) != 4)
                    bad_line("cal needs four numbers");
                @(negedge clk);
                pg = 1'b0;
                bgwin = 1'b0;
                repeat (2) @(negedge clk);
                set_die;
                #(TCLK_NS / 4.0);
                pg = 1'b1;
                t_pg = $realtime;
                t_done = -1.0;
                k = 0;
                while (done !== 1'b1 && k < DONE_CYCLES) begin
                    @(posedge clk);
                    k = k + 1;
                end
                #1;
                status = (done !== 1'b1) ? "timeout" : ($isunknown(trim) ? "xcode" : "ok");
                $fdisplay(fout, "cal %s %.6f %0d %0d %.3f %s", case_name, r_t, code_of(trim),
                          (trim[5] === 1'b1) ? 1 : 0, (t_done < t_pg) ? -1.0 : (t_done - t_pg),
                          status);
                n_cal = n_cal + 1;
            end else if (cmd == "win") begin
                if ($sscanf(line, "win %f %f %f %f", r_t, r_vos, r_lsb_p, r_lsb_n) != 4)
                    bad_line("win needs four numbers");
                @(negedge clk);
                set_die;
                #(TCLK_NS / 4.0);
                n_busy = 0;
                n_lclk = 0;
                bgwin = 1'b1;
                repeat (3) @(posedge clk);          // W0, W1, W2
                #(150.0);
                bgwin = 1'b0;
                #1;
                $fdisplay(fout, "win %s %0d %.6f %0d %0d %0d %0d", case_name, k_win, r_t,
                          code_of(trim), (trim[5] === 1'b1) ? 1 : 0, n_busy, n_lclk);
                k_win = k_win + 1;
                n_win = n_win + 1;
            end else begin
                bad_line("unknown command");
            end
        end
        $fdisplay(fout, "# g_meas %0d %.6f %.6f", n_g, g_min, g_max);
        $fdisplay(fout, "# end windows=%0d cals=%0d", n_win, n_cal);
        $fclose(fout);
        $fclose(fin);
        $finish;
    end

endmodule
