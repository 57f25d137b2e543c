// sar_reset: reset test of the calibration logic (rtl/trim_sar.sv) in Icarus: any unknown (x or z)
// output fails. Icarus 13, -g2012; run by `sh tb/run.sh sar_reset` (sign-off bench `sar_reset`,
// row sar_reset).
//
// trim_sar alone, its latch input driven by the test: cmp is x except while lclk is high and for
// 1 ns after lclk's fall (the latch's q is read at the clk rise where lclk falls), where it is a
// bit from $random with a fixed seed. So a code bit taken from cmp at any other moment goes x.
// (The background windows branch on cmp, they take no bit from it: an x condition takes the else
// branch, so a read at a wrong moment would show there as a wrong count, not as x; sar_tb checks
// those reads' timing.)
//
// What is sampled, 1 ps after every clk edge, every change of pg, bgen, bgwin, trim, done, cal, eq,
// lclk or bgbusy, and every 97 ns (so that a stopped clock is sampled too):
//   done, cal, eq, lclk, bgbusy   from the moment pg has been low (pg goes x -> 0 at time 0)
//   trim                  from the first synchronised pg rise on (the second clk rise after pg's
//                         rise, where the code is cleared); it has no reset, so it is x before
//                         that by design (review S2), and must never be x or z after it
// Each output found x or z in a sample counts one; the first 40 print a line "UNKNOWN ...".
//
// Sequence: pg low from time 0 with the clock stopped low, then stopped high, then running; a
// calibration; pg falls after done with the clock running, then stopped low and high while pg is
// low; a calibration; pg falls after done with the clock stopped and rises with it stopped; a
// calibration; pg dropped after each clk rise 1 .. 18 after its rise (rise 2 is the synchronised
// rise, 18 is done), in the high and in the low phase, at 50% duty, and after rises 1, 2, 6, 11
// and 17 at 40% and 60%, each followed by a full calibration, every third drop with the clock
// stopped while pg is low; pg low for 60 ns mid-calibration with no clk edge inside; a drop with
// pg rising while the clock is stopped. Then the background trim: bgen and bgwin (low from time 0
// until here, like every input never unknown) high while pg is low and through pg's rise and a
// calibration (ignored); 40 windows back to back (every 3 clk cycles) at each of 50%, 40% and 60%
// duty; a window cut short by bgwin, bgen and pg falling in the middle of each of its four half
// cycles, each followed by two windows (a calibration first after pg); the clock stopped low inside
// a window (in W0's and in W1's low half, lclk high in W1's), resumed, or the window cut by bgwin,
// bgen or pg while it is stopped; windows with bgen low (none runs); bgwin pulses during a
// calibration. The latch's q votes at random in the windows, with odds 3:1 for 1 in the first 40
// (50% duty) and for 0 in the next 40 (40%), so that the held code moves up and down.
// Every calibration must reach done within 12 us of pg's rise, and a window must run or stand
// where the sequence means one; otherwise, or if the sequence was not run through, the test stops
// with $fatal and prints no figure (a test that cannot run never prints zero).
//
// The last line is "unknown_outputs = N", then $finish.

`timescale 1ns / 1ps

module sar_reset;

    localparam real TCLK_NS  = 500.0;     // 2 MHz
    localparam real TDONE_NS = 12000.0;

    logic       clk, pg, cmp, bgen, bgwin;
    wire  [5:0] trim;
    wire        done, cal, eq, lclk, bgbusy;

    trim_sar dut (.clk(clk), .pg(pg), .cmp(cmp), .bgen(bgen), .bgwin(bgwin), .trim(trim), .done(done),
                  .cal(cal), .eq(eq), .lclk(lclk), .bgbusy(bgbusy));

    // ---- clock: runs while run_clk is set (rises TCLK_NS apart), else holds its level, which
    // the sequence may set while it is stopped
    real thi = 0.5 * TCLK_NS;
    bit  run_clk = 1'b0;

    always begin
        if (run_clk) begin
            clk = 1'b1;
            #(thi);
            clk = 1'b0;
            #(TCLK_NS - thi);
        end else begin
            @(run_clk);
        end
    end

    // ---- cmp: a fixed-seed bit while the latch's q is read, x otherwise; 1 or 0 with odds 3:1
    // where bias is 1 or 2 (so that background windows walk the code up or down)
    integer seed = 32'h5a17;
    integer rnd;
    integer bias = 0;

    initial cmp = 1'bx;
    always @(posedge lclk) begin
        #1;
        rnd = $random(seed);
        cmp = (bias == 1) ? (rnd[1:0] != 2'b00) : (bias == 2) ? (rnd[1:0] == 2'b00) : rnd[0];
    end
    always @(negedge lclk) begin
        #1;
        cmp = 1'bx;
    end

    // ---- sampling
    string  phase = "time 0";
    integer n_unk = 0, n_samples = 0, n_cal = 0, n_drop = 0, n_win = 0, n_cut = 0;
    integer rises = 0;
    integer nph = 0;
    bit     pg_was_low = 1'b0, trim_armed = 1'b0;

    always @(pg) if (pg === 1'b0) pg_was_low = 1'b1;
    always @(posedge pg) rises = 0;
    always @(posedge bgbusy) n_win = n_win + 1;
    always @(posedge clk) if (pg === 1'b1) begin
        rises = rises + 1;
        if (rises == 2) trim_armed = 1'b1;
    end

    task automatic unknown(input string name, input string value);
        n_unk = n_unk + 1;
        if (n_unk <= 40)
            $display("UNKNOWN %s: %s %s, pg %b (t %0.3f us)", phase, name, value, pg, $realtime / 1000.0);
    endtask

    task automatic sample;
        n_samples = n_samples + 1;
        if (pg_was_low) begin
            if (done !== 1'b0 && done !== 1'b1) unknown("done", $sformatf("%b", done));
            if (cal  !== 1'b0 && cal  !== 1'b1) unknown("cal",  $sformatf("%b", cal));
            if (eq   !== 1'b0 && eq   !== 1'b1) unknown("eq",   $sformatf("%b", eq));
            if (lclk !== 1'b0 && lclk !== 1'b1) unknown("lclk", $sformatf("%b", lclk));
            if (bgbusy !== 1'b0 && bgbusy !== 1'b1) unknown("bgbusy", $sformatf("%b", bgbusy));
        end
        if (trim_armed && ^trim === 1'bx) unknown("trim", $sformatf("%b", trim));
    endtask

    always @(clk or pg or bgen or bgwin or trim or done or cal or eq or lclk or bgbusy) begin
        #0.001;
        sample;
    end

    initial begin
        #0.5;
        forever begin
            sample;
            #97.0;
        end
    end

    // ---- sequence helpers
    task automatic cannot_run(input string why);
        $fatal(1, "sar_reset cannot run (%s): %s", phase, why);
    endtask

    task automatic clock_run(input real duty);
        thi = duty * TCLK_NS;
        run_clk = 1'b1;
    endtask

    // stop the clock, low or high (a running clock stops at the end of its cycle, low)
    task automatic clock_stop(input bit level);
        if (run_clk) begin
            run_clk = 1'b0;
            #(TCLK_NS + 10.0);
        end
        clk = level;
    endtask

    // pg rises a varied time after a clk rise, away from clk's edges (clock running)
    task automatic pg_up;
        real off;
        off = 13.0 + ((nph * 157) % 470);
        nph = nph + 1;
        if (off > thi - 4.0 && off < thi + 4.0) off = off + 9.0;
        @(posedge clk);
        #(off);
        pg = 1'b1;
    endtask

    // pg falls after the next clk rise, in the middle of its high or of its low phase
    task automatic pg_fall(input bit in_low);
        @(posedge clk);
        #(in_low ? thi + 0.5 * (TCLK_NS - thi) : 0.5 * thi);
        pg = 1'b0;
    endtask

    task automatic wait_done;
        real t0;
        t0 = $realtime;
        fork
            wait (done === 1'b1);
            #(TDONE_NS);
        join_any
        disable fork;
        if (done !== 1'b1) cannot_run($sformatf("no done within 12 us of pg's rise at %0.3f us", t0 / 1000.0));
        n_cal = n_cal + 1;
    endtask

    // a full calibration from pg low, clock running; pg falls after done
    task automatic calibrate(input string name);
        phase = name;
        pg_up;
        wait_done;
        #(300.0);
        phase = {name, ", pg fallen after done"};
        pg_fall(nph % 2);
        #(1000.0);
    endtask

    // ---- background windows (bgwin moves in the middle of a clk half)
    // bgwin rises in the middle of the next clk-low half: W0 is the rise after it
    task automatic win_rise;
        @(negedge clk);
        #(0.5 * (TCLK_NS - thi));
        bgwin = 1'b1;
    endtask

    // a window run through; bgwin falls in the middle of the clk-high half after W2, so that
    // windows called one after another come every 3 clk cycles
    task automatic window;
        win_rise;
        repeat (3) @(posedge clk);
        #(0.5 * thi);
        if (bgbusy !== 1'b0) cannot_run("bgbusy still high half a high phase after W2");
        bgwin = 1'b0;
    endtask

    // W0, then the middle of the window's half cycle h (0, 1: W0's high and low half; 2, 3: W1's)
    task automatic win_to_half(input integer h);
        win_rise;
        @(posedge clk);
        if (h >= 2) @(posedge clk);
        #((h % 2) ? thi + 0.5 * (TCLK_NS - thi) : 0.5 * thi);
        if (bgbusy !== 1'b1) cannot_run("no window running where one was meant");
    endtask

    // kind 0: bgwin, 1: bgen, 2: pg falls inside the window; bgwin is low 5 ns later; bgen comes
    // back in the next clk-low half but one; after pg a calibration runs
    task automatic cut_by(input integer kind);
        if (kind == 0) bgwin = 1'b0;
        else if (kind == 1) bgen = 1'b0;
        else pg = 1'b0;
        n_cut = n_cut + 1;
        #5.0;
        bgwin = 1'b0;
        if (kind == 1) begin
            @(posedge clk);
            @(negedge clk);
            #(0.5 * (TCLK_NS - thi));
            bgen = 1'b1;
        end
        if (kind == 2) begin
            #(800.0);
            pg_up;
            wait_done;
        end
    endtask

    integer n, s, i, h;
    real    d;

    function automatic string kind_name(input integer k);
        if (k == 0) kind_name = "bgwin";
        else if (k == 1) kind_name = "bgen";
        else kind_name = "pg";
    endfunction

    initial begin
        // pg low from time 0, clock stopped low, cmp x
        pg <= 1'b0;
        clk <= 1'b0;
        bgen <= 1'b0;
        bgwin <= 1'b0;
        phase = "pg low from time 0, clock stopped low";
        #2000.0;
        phase = "pg low, clock stopped high";
        clk = 1'b1;
        #1000.0;
        clk = 1'b0;
        #500.0;
        phase = "pg low, clock running";
        clock_run(0.5);
        #3000.0;

        calibrate("first calibration");
        if (!trim_armed) cannot_run("the synchronised pg rise was never reached");

        // pg low after done: clock running, then stopped low and high
        phase = "pg low after done, clock stopped low";
        clock_stop(1'b0);
        #1500.0;
        phase = "pg low after done, clock stopped high";
        clk = 1'b1;
        #1000.0;
        clk = 1'b0;
        #(100.0);
        phase = "pg low after done, clock restarted";
        clock_run(0.5);
        #1000.0;
        calibrate("second calibration");

        // pg falls after done with the clock stopped, and rises with it stopped
        phase = "third calibration";
        pg_up;
        wait_done;
        #(300.0);
        clock_stop(1'b0);
        phase = "pg fallen after done, clock stopped";
        pg = 1'b0;
        #2000.0;
        phase = "pg risen with the clock stopped";
        pg = 1'b1;
        #2000.0;
        phase = "clock restarted after pg's rise";
        clock_run(0.5);
        wait_done;
        #(300.0);
        pg_fall(1'b1);
        #1000.0;

        // pg dropped mid-calibration, each clk rise 1 .. 18 after its rise, both phases; every
        // third drop with the clock stopped while pg is low; each followed by a full calibration
        for (i = 0; i < 3; i = i + 1) begin
            d = (i == 0) ? 0.5 : (i == 1) ? 0.4 : 0.6;
            clock_run(d);
            for (n = 1; n <= 18; n = n + 1) begin
                if (i == 0 || n == 1 || n == 2 || n == 6 || n == 11 || n == 17) begin
                    for (s = 0; s < 2; s = s + 1) begin
                        phase = $sformatf("pg dropped after clk rise %0d, clk %s, duty %0.0f%%", n,
                                          s ? "low" : "high", d * 100.0);
                        pg_up;
                        repeat (n - 1) @(posedge clk);
                        pg_fall(s);
                        n_drop = n_drop + 1;
                        phase = {phase, ", pg low"};
                        if (n_drop % 3 == 0) begin
                            clock_stop(n_drop % 2);
                            #(700.0);
                            clk = 1'b0;
                            #(100.0);
                            clock_run(d);
                        end
                        #(300.0 + (n % 4) * 300.0);
                        calibrate($sformatf("calibration after drop %0d", n_drop));
                    end
                end
            end
        end
        clock_run(0.5);

        // pg low for 60 ns mid-calibration, no clk edge inside
        phase = "pg glitch mid-calibration";
        pg_up;
        repeat (7) @(posedge clk);
        #(0.5 * thi - 30.0);
        pg = 1'b0;
        n_drop = n_drop + 1;
        #60.0;
        pg = 1'b1;
        wait_done;
        #(300.0);
        pg_fall(1'b0);
        #1000.0;

        // pg dropped mid-calibration, the clock stopped while pg is low, pg rising with it stopped
        phase = "pg dropped, clock stopped, pg risen with it stopped";
        pg_up;
        repeat (9) @(posedge clk);
        pg_fall(1'b1);
        n_drop = n_drop + 1;
        clock_stop(1'b1);
        #1000.0;
        pg = 1'b1;
        #1500.0;
        clk = 1'b0;
        #100.0;
        clock_run(0.5);
        wait_done;
        #(300.0);
        pg_fall(1'b0);
        #1000.0;

        // ---- background trim: bgen and bgwin high from pg low through pg's rise and a calibration
        // (ignored), then windows back to back, cut short, with the clock stopped
        phase = "bgen and bgwin high while pg is low";
        bgen = 1'b1;
        bgwin = 1'b1;
        #(1000.0);
        phase = "bgen and bgwin high through a calibration";
        pg_up;
        wait_done;
        repeat (4) @(posedge clk);
        #(0.5 * thi);
        bgwin = 1'b0;
        for (i = 0; i < 3; i = i + 1) begin
            d = (i == 0) ? 0.5 : (i == 1) ? 0.4 : 0.6;
            phase = $sformatf("windows back to back, duty %0.0f%%", d * 100.0);
            bias = (i == 0) ? 1 : (i == 1) ? 2 : 0;
            clock_run(d);
            for (n = 0; n < 40; n = n + 1) window;
        end
        bias = 0;
        clock_run(0.5);
        // a window cut by bgwin, bgen and pg in each of its half cycles, two windows after each
        for (s = 0; s < 3; s = s + 1) begin
            for (h = 0; h < 4; h = h + 1) begin
                phase = $sformatf("window cut by %s in half cycle %0d", kind_name(s), h);
                win_to_half(h);
                cut_by(s);
                phase = {phase, ", windows after it"};
                window;
                window;
            end
        end
        // the clock stopped inside a window (it stops low, at the end of the half cycle it is in):
        // resumed; cut by bgen, bgwin and pg while stopped
        for (s = 0; s < 4; s = s + 1) begin
            if (s == 0) phase = "clock stopped in W0's low half, resumed";
            else phase = $sformatf("clock stopped in W%0d's low half, cut by %s", s % 2, kind_name(s - 1));
            win_to_half((s % 2) ? 2 : 0);
            run_clk = 1'b0;
            #(TCLK_NS + 10.0);
            if (clk !== 1'b0 || bgbusy !== 1'b1) cannot_run("the clock did not stop low inside the window");
            #(1000.0);
            if (s > 0) begin
                if (s == 1) bgwin = 1'b0;
                else if (s == 2) bgen = 1'b0;
                else pg = 1'b0;
                n_cut = n_cut + 1;
                #(500.0);
                bgwin = 1'b0;
                bgen = 1'b1;
                #(500.0);
            end
            clock_run(0.5);
            if (s == 0) begin
                @(posedge clk);
                @(posedge clk);
                #(0.5 * thi);
                bgwin = 1'b0;
            end
            if (s == 3) begin
                #(300.0);
                pg_up;
                wait_done;
            end
            window;
        end
        // bgen off: windows do nothing; bgwin pulses during a calibration with bgen on
        phase = "bgen low, bgwin pulses";
        bgen = 1'b0;
        for (n = 0; n < 6; n = n + 1) window;
        phase = "bgwin pulses during a calibration";
        bgen = 1'b1;
        pg_fall(1'b0);
        #(1000.0);
        pg_up;
        for (n = 0; n < 5; n = n + 1) begin
            win_rise;
            @(posedge clk);
            #(0.5 * thi);
            bgwin = 1'b0;
        end
        wait_done;
        for (n = 0; n < 6; n = n + 1) window;
        #(300.0);
        phase = "after the background windows, pg fallen";
        pg_fall(1'b1);
        bgen = 1'b0;
        #(1000.0);

        if (n_cal < 50 || n_drop < 40) cannot_run($sformatf("only %0d calibrations and %0d drops ran", n_cal, n_drop));
        if (n_win < 150 || n_cut < 15) cannot_run($sformatf("only %0d windows (%0d cut short) ran", n_win, n_cut));
        $display("sar_reset: %0d samples, %0d calibrations run to done, %0d pg drops mid-calibration or at done",
                 n_samples, n_cal, n_drop);
        $display("sar_reset: %0d background windows (bgbusy pulses), %0d of them cut short", n_win, n_cut);
        $display("unknown_outputs = %0d", n_unk);
        $finish;
    end

    initial begin
        #(100.0e6);
        cannot_run("watchdog: the sequence had not finished after 100 ms of simulated time");
    end

endmodule
