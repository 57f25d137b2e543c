// sar_tb: self-checking bench of the calibration logic (rtl/trim_sar.sv) around the amplifier's
// real-number model (model/pegged_ota_model.sv, DT_NS = 1) and the latch (model/sa_latch_model.sv).
// Icarus 13, -g2012; run by `sh tb/run.sh sar_tb` (sign-off bench `sar_tb`, row sar_bench).
//
// Cases (2 MHz clock; the amplifier's input vid = 0, the latch's noise off, so nothing is drawn):
//   sweep      one raw offset (the model's vos) near every code from -34 to +34 LSB, 0.1-0.4 LSB
//              off the code, and +-14.2, +-20 and +-60 mV (beyond the trim range), at 50% duty
//   boundary   every half-LSB boundary (k + 1/2) LSB, k = -32 .. 31, at +-(e_dec + 5 uV), latch
//              offset +2 mV; ten of them (sign, MSB step 15<->16, 7<->8, 3<->4, saturation) also
//              at -2 mV
//   e_dec      the same ten boundaries at +-e_dec/2, latch offset +-2 mV: here the decision may
//              take the far code, and does where the latch's offset pushes it
//   duty       every third code of the sweep, the MSB step's boundaries and +-20 mV at 40% and 60%
//   hold (S2)  pg falls after done (clk high and clk low, low 120 ns to 20 us, each duty) while
//              vos moves to a value with another code; then pg rises and a new calibration runs
//   drop       pg falls 1 .. 18 clk rises after its rise (rise 2 is the synchronised rise E0, rise
//              18 is E16, done), half a high phase or half a low phase after that rise; every drop
//              at 50%, six at 40% and 60%; vos moves while pg is low, then a full calibration
//   glitch     pg low for 60 ns mid-calibration, no clk rise inside, then a full calibration
// Every pg fall after done is also a hold case: the checks below apply to every calibration.
//
// Checks, counted; each failed one prints a line "FAIL <case>: <what was seen> (t ...)":
//   at every clk edge and every change of pg, trim, done, cal, eq or lclk (1 ps after it):
//     eq and lclk not both high; pg low: done, cal, eq, lclk low; cal high only while pg is high
//     and before done; done, once high, stays high while pg is; the code does not move after
//     done; from pg's rise to the synchronised rise (the second clk rise) the code is the one it
//     had at pg's rise, and after a pg fall after done it is that code (every bit) throughout
//   1 ps after the synchronised rise: the code is 000000
//   each calibration: done within 12 us of pg's rise; one cal pulse, six eq and six lclk pulses;
//     no unknown code bit; the code c (t5 ? +mag : -mag) is the nearest code:
//       |vos + c LSB| <= LSB/2 + e_dec, and for |vos| > 31.5 LSB + e_dec exactly c = -+31
//   at the end: at least one code accepted only through e_dec (|vos + c LSB| > LSB/2), or the
//     latch's offset was not exercised
// The last line is "failures = N", the count of failed checks, then $finish. A watchdog at 200 ms
// of simulated time counts one failure and prints the same line.
//
// e_dec, the decision's own error. During a decision the inputs are shorted (cal) and the
// amplifier starts from zero (eq), so it integrates ve = -Vos(trial) open loop from eq's fall (F0)
// to lclk's rise (F1), one clock period T at any duty. With the model's equations (small signal:
// tanh is linear near the threshold) the output at the latch's fire is vod = G ve,
//     G = WGBW (T - 1/P2) (1 - exp(-P1 T)) / (P1 T),    WGBW = 2 pi GBW
// (the integrator WGBW T, less the non-dominant pole's lag 1/P2 and the dominant pole's droop over
// T). The latch takes q = (vod + voff > 0), so its offset moves every decision threshold in vos by
// voff / G, about voff / (2 pi GBW T). Defaults (A0 1400, GBW 40 MHz, FP2 120 MHz, T 500 ns):
// WGBW T = 125.7, lag 0.997, droop 0.956, G = 119.9; voff = 2 mV gives 16.69 uV. A bisection of
// the code's flip point in scratch (boundaries +-0.5, +-7.5, +-15.5 and -30.5 LSB, voff +-2 mV)
// found every threshold 16.67 uV off its boundary, on the side of voff's sign. The bench takes
// e_dec = 1.05 |voff| / G = 17.5 uV (5% for the 1 ns step and edge timing), prints it, and checks
// that the model's WGBW, P1 and P2 are the ones G was computed with.

`timescale 1ns / 1ps

module sar_tb;

    // ---- the amplifier, the latch and the clock
    localparam real TCLK_NS = 500.0;      // 2 MHz
    localparam real A0      = 1400.0;     // the model's defaults, passed so that e_dec uses them
    localparam real GBW_HZ  = 40.0e6;
    localparam real FP2_HZ  = 120.0e6;
    localparam real LSB     = 0.45e-3;    // LSB_P = LSB_N
    localparam real HALF    = 0.5;
    localparam real VOFF    = 2.0e-3;     // the latch's offset, at the amplifier's output
    localparam real TDONE_NS = 12000.0;   // done within 12 us of pg's rise

    // ---- e_dec (see the header)
    localparam real PI     = 3.14159265358979;
    localparam real WGBW   = 2.0 * PI * GBW_HZ;
    localparam real P1     = WGBW / A0;
    localparam real P2     = 2.0 * PI * FP2_HZ;
    localparam real T_S    = TCLK_NS * 1.0e-9;
    localparam real G_DEC  = WGBW * (T_S - 1.0 / P2) * (1.0 - $exp(-P1 * T_S)) / (P1 * T_S);
    localparam real E_DEC  = 1.05 * VOFF / G_DEC;
    localparam real V_SAT  = 31.5 * LSB + E_DEC;   // beyond it the code is exactly -+31
    localparam real STEP   = E_DEC + 5.0e-6;       // just either side of a boundary

    logic       clk, pg;
    wire        q;
    wire  [5:0] trim;
    wire        done, cal, eq, lclk;
    real        vid = 0.0;
    real        vos = 0.0;
    real        voff = VOFF;
    real        vod;
    real        thi = 0.5 * TCLK_NS;                // clk high time, ns; changed only while pg is low

    pegged_ota_model #(.A0(A0), .GBW_HZ(GBW_HZ), .FP2_HZ(FP2_HZ), .LSB_P(LSB), .LSB_N(LSB),
                       .HALF(HALF), .DT_NS(1.0))
        amp (.vid(vid), .vos(vos), .trim(trim), .cal(cal), .eq(eq), .vod(vod));

    sa_latch_model #(.VN_RMS(0.0), .SEED(7))
        lat (.vod(vod), .voff(voff), .lclk(lclk), .q(q));

    trim_sar dut (.clk(clk), .pg(pg), .cmp(q), .trim(trim), .done(done), .cal(cal), .eq(eq),
                  .lclk(lclk));

    // rises at every multiple of TCLK_NS
    always begin
        clk = 1'b1;
        #(thi);
        clk = 1'b0;
        #(TCLK_NS - thi);
    end

    // pg low from time 0: a nonblocking x -> 0 at time 0, so that the asynchronous resets see it
    initial pg <= 1'b0;

    // ---- counts and the state the monitors keep
    string      case_name = "power-up";
    integer     n_fail = 0, n_checks = 0, n_cal = 0, n_drop = 0, n_edec = 0, n_sat = 0;
    integer     rises = 0;                          // clk rises since pg's last rise, pg high
    integer     n_cal_pulse = 0, n_eq_pulse = 0, n_lclk_pulse = 0;
    integer     nph = 0;                            // varies the phases of pg's edges
    real        t_pg = 0.0, t_done = 0.0, t_done_max = 0.0, t_rise = 0.0;
    logic [5:0] held_rise, held_code, code_done;
    bit         hold_active = 1'b0, done_seen = 1'b0, code_done_valid = 1'b0;

    task automatic fail(input string what);
        n_fail = n_fail + 1;
        $display("FAIL %s: %s (t %0.3f us)", case_name, what, $realtime / 1000.0);
    endtask

    task automatic check(input bit ok, input string what);
        n_checks = n_checks + 1;
        if (!ok) fail(what);
    endtask

    function automatic integer code_of(input logic [5:0] t);
        integer m;
        m = t[4:0];
        code_of = t[5] ? m : -m;
    endfunction

    function automatic real absr(input real x);
        absr = (x < 0.0) ? -x : x;
    endfunction

    // ---- monitors
    always @(posedge pg) begin
        t_pg = $realtime;
        rises = 0;
        held_rise = trim;
        done_seen = 1'b0;
        code_done_valid = 1'b0;
        n_cal_pulse = 0;
        n_eq_pulse = 0;
        n_lclk_pulse = 0;
    end

    // a pg fall after done: the code must hold until the synchronised rise
    always @(negedge pg) if (done_seen) begin
        held_code = trim;
        hold_active = 1'b1;
    end

    always @(posedge clk) if (pg === 1'b1) begin
        rises = rises + 1;
        if (rises == 2) begin
            #0.001;
            n_checks = n_checks + 1;
            if (trim !== 6'b000000)
                fail($sformatf("code %b just after the synchronised pg rise, not 000000", trim));
            hold_active = 1'b0;
        end
    end

    always @(posedge done) begin
        t_done = $realtime;
        done_seen = 1'b1;
        #0.001;
        code_done = trim;
        code_done_valid = 1'b1;
    end

    always @(posedge clk) t_rise = $realtime;

    always @(posedge cal)  n_cal_pulse  = n_cal_pulse + 1;
    always @(posedge eq)   n_eq_pulse   = n_eq_pulse + 1;
    always @(posedge lclk) n_lclk_pulse = n_lclk_pulse + 1;

    always @(clk or pg or trim or done or cal or eq or lclk) begin
        #0.001;
        n_checks = n_checks + 1;
        if (eq === 1'b1 && lclk === 1'b1)
            fail("eq and lclk high together");
        if (pg === 1'b0) begin
            n_checks = n_checks + 1;
            if (done !== 1'b0 || cal !== 1'b0 || eq !== 1'b0 || lclk !== 1'b0)
                fail($sformatf("pg low, yet done %b cal %b eq %b lclk %b", done, cal, eq, lclk));
        end
        n_checks = n_checks + 1;
        if (cal !== 1'b0 && !(pg === 1'b1 && done === 1'b0 && !done_seen))
            fail($sformatf("cal %b outside pg high before done (pg %b done %b)", cal, pg, done));
        if (hold_active && (pg === 1'b0 || rises < 2)) begin
            n_checks = n_checks + 1;
            if (trim !== held_code)
                fail($sformatf("code %b, not the %b held since pg's fall after done (pg %b, %0d clk rises)",
                               trim, held_code, pg, rises));
        end
        if (pg === 1'b1 && rises < 2) begin
            n_checks = n_checks + 1;
            if (trim !== held_rise)
                fail($sformatf("code %b before the synchronised pg rise, not the %b it had at pg's rise",
                               trim, held_rise));
        end
        if (pg === 1'b1 && done_seen) begin
            n_checks = n_checks + 1;
            if (done !== 1'b1) fail($sformatf("done %b after done, pg still high", done));
        end
        if (pg === 1'b1 && code_done_valid) begin
            n_checks = n_checks + 1;
            if (trim !== code_done) fail($sformatf("code %b moved after done from %b", trim, code_done));
        end
    end

    // ---- case helpers

    // pg rises at a phase varied from one calibration to the next, away from clk's edges
    task automatic pg_up;
        real off;
        off = 13.0 + ((nph * 157) % 470);
        nph = nph + 1;
        if (off > thi - 4.0 && off < thi + 4.0) off = off + 9.0;
        @(posedge clk);
        #(off);
        pg = 1'b1;
    endtask

    // pg falls after the next clk rise, in the middle of the high or of the low phase (+-20 ns)
    task automatic pg_fall(input bit in_low);
        real jit;
        jit = ((nph * 13) % 41) - 20.0;
        nph = nph + 1;
        @(posedge clk);
        #((in_low ? thi + 0.5 * (TCLK_NS - thi) : 0.5 * thi) + jit);
        n_checks = n_checks + 1;
        if (clk !== !in_low) fail("bench: pg's fall is not in the clk phase meant");
        pg = 1'b0;
    endtask

    // wait t ns, or 11 ns more where t would end within 5 ns of a clk edge (pg never moves on one)
    task automatic wait_clear(input real t);
        real ph;
        ph = $realtime + t - t_rise;
        ph = ph - TCLK_NS * $floor(ph / TCLK_NS);
        if (ph < 5.0 || ph > TCLK_NS - 5.0 || absr(ph - thi) < 5.0) t = t + 11.0;
        #(t);
    endtask

    // after pg's rise: done within 12 us, the pulses, and the nearest code of v
    task automatic judge(input real v);
        integer c;
        real    r;
        n_cal = n_cal + 1;
        fork
            wait (done === 1'b1);
            #(TDONE_NS + 1.0);
        join_any
        disable fork;
        n_checks = n_checks + 1;
        if (done !== 1'b1) begin
            fail($sformatf("no done within %0.1f us of pg's rise (done %b)", TDONE_NS / 1000.0, done));
        end else begin
            n_checks = n_checks + 1;
            if (t_done - t_pg > TDONE_NS)
                fail($sformatf("done %0.3f us after pg's rise", (t_done - t_pg) / 1000.0));
            if (t_done - t_pg > t_done_max) t_done_max = t_done - t_pg;
            #1;
            n_checks = n_checks + 3;
            if (n_cal_pulse != 1) fail($sformatf("%0d cal pulses, not 1", n_cal_pulse));
            if (n_eq_pulse != 6)  fail($sformatf("%0d eq pulses, not 6", n_eq_pulse));
            if (n_lclk_pulse != 6) fail($sformatf("%0d lclk pulses, not 6", n_lclk_pulse));
            n_checks = n_checks + 1;
            if (^trim === 1'bx) begin
                fail($sformatf("code %b unknown at done", trim));
            end else begin
                c = code_of(trim);
                r = v + c * LSB;
                n_checks = n_checks + 1;
                if (v > V_SAT || v < -V_SAT) begin
                    n_sat = n_sat + 1;
                    if (c != ((v > 0.0) ? -31 : 31))
                        fail($sformatf("vos %0.4f mV beyond the range: code %0d, not %0d", v * 1.0e3, c,
                                       (v > 0.0) ? -31 : 31));
                end else if (absr(r) > 0.5 * LSB + E_DEC) begin
                    fail($sformatf("vos %0.4f mV: code %0d leaves %0.4f mV, more than LSB/2 + e_dec %0.4f mV",
                                   v * 1.0e3, c, r * 1.0e3, (0.5 * LSB + E_DEC) * 1.0e3));
                end else if (absr(r) > 0.5 * LSB) begin
                    n_edec = n_edec + 1;
                end
            end
        end
    endtask

    // one calibration from pg low: pg rises, the code is judged, pg falls after done
    task automatic run_cal(input string name, input real v, input real vl);
        case_name = name;
        vos = v;
        voff = vl;
        pg_up;
        judge(v);
        #(200.0 + (nph % 5) * 170.0);
        pg_fall(nph % 2);
        repeat (2) @(posedge clk);
    endtask

    // pg's fall after done (S2): the code is held while vos moves to v2, then a new calibration
    task automatic hold_case(input string name, input real v1, input real v2, input bit in_low,
                             input real t_low);
        case_name = {name, ", first calibration"};
        vos = v1;
        voff = VOFF;
        pg_up;
        judge(v1);
        #(300.0);
        pg_fall(in_low);
        case_name = {name, ", held"};
        vos = v2;
        #0.001;                                   // the negedge-pg monitor arms the hold
        n_checks = n_checks + 1;
        if (!hold_active) fail("bench: the hold after done was not armed");
        wait_clear(t_low);
        case_name = {name, ", new calibration"};
        pg = 1'b1;
        judge(v2);
        #(300.0);
        pg_fall(!in_low);
        repeat (2) @(posedge clk);
    endtask

    // pg drops n clk rises after its rise, in the high or the low phase; vos moves to v2 while
    // pg is low; then a full calibration
    task automatic drop_case(input string name, input real v1, input real v2, input integer n,
                             input bit in_low, input real t_low);
        case_name = {name, ", dropped"};
        vos = v1;
        voff = VOFF;
        pg_up;
        repeat (n - 1) @(posedge clk);
        pg_fall(in_low);
        n_drop = n_drop + 1;
        vos = v2;
        #(t_low);
        run_cal({name, ", restart"}, v2, VOFF);
    endtask

    // pg low for 60 ns mid-calibration, with no clk rise inside it
    task automatic glitch_case(input string name, input real v1, input real v2, input integer n);
        case_name = {name, ", glitch"};
        vos = v1;
        voff = VOFF;
        pg_up;
        repeat (n) @(posedge clk);
        #(0.5 * thi - 30.0);
        pg = 1'b0;
        n_drop = n_drop + 1;
        vos = v2;
        #60.0;
        case_name = {name, ", restart"};
        pg = 1'b1;
        judge(v2);
        #(300.0);
        pg_fall(1'b0);
        repeat (2) @(posedge clk);
    endtask

    task automatic set_duty(input real d);
        thi = d * TCLK_NS;
        repeat (2) @(posedge clk);
    endtask

    // a raw offset near code -k, 0.1 .. 0.4 LSB off it, either side
    function automatic real near_code(input integer k);
        integer f;
        f = ((k * 7) % 9 + 9) % 9 - 4;            // -4 .. 4
        if (f == 0) f = 3;
        near_code = (k + 0.1 * f) * LSB;
    endfunction

    // ---- the cases
    integer k, j, n, s, i;
    real    b, v, d;
    real    tens[0:9];

    initial begin
        // the ten boundaries (k + 1/2) LSB run at both latch offsets: sign, MSB step, 7<->8,
        // 3<->4 and saturation, each sign of vos
        tens[0] = -0.5;  tens[1] = 0.5;   tens[2] = -15.5; tens[3] = 15.5;  tens[4] = -7.5;
        tens[5] = 7.5;   tens[6] = -3.5;  tens[7] = 3.5;   tens[8] = -31.5; tens[9] = 31.5;

        // G above is the model's: its own WGBW, P1 and P2
        case_name = "bench";
        check(absr(amp.WGBW / WGBW - 1.0) < 1.0e-9 && absr(amp.P1 / P1 - 1.0) < 1.0e-9
              && absr(amp.P2 / P2 - 1.0) < 1.0e-9,
              $sformatf("the model's WGBW %g, P1 %g, P2 %g are not the bench's %g, %g, %g (e_dec)",
                        amp.WGBW, amp.P1, amp.P2, WGBW, P1, P2));
        #(4.0 * TCLK_NS);

        // sweep, 50%
        for (k = -34; k <= 34; k = k + 1) begin
            v = near_code(k);
            run_cal($sformatf("sweep vos %0.4f mV, duty 50%%", v * 1.0e3), v, VOFF);
        end
        for (i = 0; i < 6; i = i + 1) begin
            v = (i == 0) ? 14.2e-3 : (i == 1) ? -14.2e-3 : (i == 2) ? 20.0e-3 : (i == 3) ? -20.0e-3
              : (i == 4) ? 60.0e-3 : -60.0e-3;
            run_cal($sformatf("beyond the range vos %0.4f mV, duty 50%%", v * 1.0e3), v, VOFF);
        end

        // every half-LSB boundary, just either side, latch offset +2 mV
        for (j = -32; j <= 31; j = j + 1) begin
            b = (j + 0.5) * LSB;
            for (s = -1; s <= 1; s = s + 2) begin
                v = b + s * STEP;
                run_cal($sformatf("boundary %0.1f LSB %s, vos %0.4f mV, latch +2 mV", j + 0.5,
                                  (s > 0) ? "above" : "below", v * 1.0e3), v, VOFF);
            end
        end
        // ten boundaries at latch offset -2 mV, just either side, and at +-e_dec/2 at both offsets
        for (i = 0; i < 10; i = i + 1) begin
            b = tens[i] * LSB;
            for (s = -1; s <= 1; s = s + 2) begin
                v = b + s * STEP;
                run_cal($sformatf("boundary %0.1f LSB %s, vos %0.4f mV, latch -2 mV", tens[i],
                                  (s > 0) ? "above" : "below", v * 1.0e3), v, -VOFF);
                v = b + s * 0.5 * E_DEC;
                run_cal($sformatf("e_dec boundary %0.1f LSB %s by e_dec/2, latch +2 mV", tens[i],
                                  (s > 0) ? "above" : "below"), v, VOFF);
                run_cal($sformatf("e_dec boundary %0.1f LSB %s by e_dec/2, latch -2 mV", tens[i],
                                  (s > 0) ? "above" : "below"), v, -VOFF);
            end
        end

        // duty 40% and 60%
        for (i = 0; i < 2; i = i + 1) begin
            d = (i == 0) ? 0.4 : 0.6;
            set_duty(d);
            for (k = -34; k <= 34; k = k + 3) begin
                v = near_code(k);
                run_cal($sformatf("sweep vos %0.4f mV, duty %0.0f%%", v * 1.0e3, d * 100.0), v, VOFF);
            end
            for (s = -1; s <= 1; s = s + 2) begin
                run_cal($sformatf("MSB step -15.5 LSB, %s, duty %0.0f%%", (s > 0) ? "above" : "below",
                                  d * 100.0), -15.5 * LSB + s * STEP, VOFF);
                run_cal($sformatf("MSB step 15.5 LSB, %s, duty %0.0f%%", (s > 0) ? "above" : "below",
                                  d * 100.0), 15.5 * LSB + s * STEP, VOFF);
                run_cal($sformatf("beyond the range vos %0.1f mV, duty %0.0f%%", s * 20.0, d * 100.0),
                        s * 20.0e-3, VOFF);
            end
        end

        // hold after done (S2): each duty, pg falling in clk's high and low phases, low for
        // 120 ns (no clk rise inside), 1.3 us and 20 us; vos moves to another code meanwhile
        for (i = 0; i < 3; i = i + 1) begin
            d = 0.4 + 0.1 * i;
            set_duty(d);
            hold_case($sformatf("hold duty %0.0f%%, clk high, 1.3 us", d * 100.0), 5.1e-3, -3.3e-3,
                      1'b0, 1300.0);
            hold_case($sformatf("hold duty %0.0f%%, clk low, 20 us", d * 100.0), -12.2e-3, 0.95e-3,
                      1'b1, 20000.0);
            hold_case($sformatf("hold duty %0.0f%%, clk high, 120 ns", d * 100.0), 7.25e-3, 6.3e-3,
                      1'b0, 120.0);
        end
        hold_case("hold duty 60%, clk low, 2.7 us, +31 to -31", -20.0e-3, 20.0e-3, 1'b1, 2700.0);
        hold_case("hold duty 60%, clk high, 0.9 us, to code 0", 3.0e-3, 0.1e-3, 1'b0, 900.0);

        // pg dropped mid-calibration: every clk rise 1 .. 18 after pg's rise at 50%, six at 40%
        // and 60%, in each phase
        for (i = 0; i < 3; i = i + 1) begin
            d = (i == 0) ? 0.5 : (i == 1) ? 0.4 : 0.6;
            set_duty(d);
            for (n = 1; n <= 18; n = n + 1) begin
                if (i == 0 || n == 1 || n == 2 || n == 5 || n == 6 || n == 11 || n == 17) begin
                    for (s = 0; s < 2; s = s + 1) begin
                        v = near_code(((n * 11 + s * 5) % 61) - 30);
                        b = near_code(((n * 23 + s * 17 + 7) % 61) - 30);
                        drop_case($sformatf("drop at clk rise %0d after pg, clk %s, duty %0.0f%%", n,
                                            s ? "low" : "high", d * 100.0),
                                  v, b, n, s, 300.0 + ((n * 7 + s) % 5) * 400.0);
                    end
                end
            end
        end
        set_duty(0.5);
        for (n = 3; n <= 15; n = n + 4)
            glitch_case($sformatf("pg glitch after clk rise %0d", n), near_code(n - 9),
                        near_code(20 - n), n);

        // the latch's offset must have moved a decision past a boundary somewhere
        case_name = "bench";
        check(n_edec > 0, "no code was accepted only through e_dec: the latch offset was not exercised");

        $display("sar_tb: %0d calibrations (%0d of them after a pg drop or glitch), %0d checks; e_dec %0.2f uV (latch offset 2 mV, G %0.1f); %0d codes accepted only through e_dec, %0d saturated; done at most %0.3f us after pg's rise",
                 n_cal, n_drop, n_checks, E_DEC * 1.0e6, G_DEC, n_edec, n_sat, t_done_max / 1000.0);
        $display("failures = %0d", n_fail);
        $finish;
    end

    initial begin
        #(200.0e6);
        case_name = "bench";
        fail("watchdog: the cases had not finished after 200 ms of simulated time");
        $display("failures = %0d", n_fail);
        $finish;
    end

endmodule
