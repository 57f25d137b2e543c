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
// Background trim (bgen, bgwin; both low in the cases above). bgen is set while pg is low or
// between windows; bgwin rises in the middle of a clk-low half, so W0 is the next rise, and falls
// in the middle of the clk-high half after W2, so windows run back to back every 3 clk cycles
// (checked on bgbusy's rises in the move cases). Each case starts with a foreground calibration,
// judged as above:
//   bg off     bgen low, the raw offset moved 1.9 LSB after done: 12 windows, no pulse, no move
//   holds      correct codes (residual 0.2-0.3 LSB) +5, -9, 0 (twice; sign bit 0), +17, -24, +-31,
//              and +31 with the raw offset 13.4 LSB beyond it (-19.98 mV): 20 windows each, no
//              move; code +1 stepping onto +0 (sign bit 1), then 20 windows there
//   moves      the raw offset moved after done by 1.5 LSB (+6 to +4, -6 to -5, -4 to -5, +2 to +0,
//              -1 to -0) and by 5.3 and 5.65 LSB (+12 to +7, -3 to +3; also at 40% and 60% duty):
//              every move one LSB toward the new nearest code, reached after exactly BG_K n
//              windows for n LSB up and BG_K n + 1 down (the up edge first after done, then the
//              edge q points to, so every vote is followed by a test of its edge), within
//              2 BG_K - 1 windows per LSB, then 8 windows without a move
//   K          BG_K - 1 votes of one edge do not move, BG_K do; a disagreeing test of that edge
//              between them clears its count (up edge: move at window 9; down: window 10)
//   saturation the code walks from +29 to +31 (and -29 to -31, after 2 BG_K and 2 BG_K + 1
//              windows) and stays there for the rest of 2 x 2 BG_K + 12 (the inward test each time);
//              with the raw offset at +-30's, BG_K inward votes (BG_K windows) move it one step in
//   cut        a window cut short by bgwin, bgen and pg falling in the middle of each of its four
//              half cycles, with 2 up votes counted and the cut window testing up: 1 ps after the
//              cut trim is the held code and cal, eq, lclk and bgbusy are low; after a bgwin cut
//              the counts and the edge stand (the 2nd window after it moves the code), bgen low
//              across a clk rise clears them (the 4th does); after a pg cut the code is held while
//              pg is low, then a new calibration and windows
//   early      bgwin high before done and through it (risen while pg is low, in the low half before
//              E8 and in the one before E16, done's rise): no window until it has fallen, then one
//   held       bgwin held high 12 cycles: one window; low inside a clk-high half (no fall sees it)
//              or risen in a clk-high half (the next fall sees it high): none; low across a fall
//              and risen in a clk-low half: one
// Every pg fall after done is also a hold case: the checks below apply to every calibration.
//
// Checks, counted; each failed one prints a line "FAIL <case>: <what was seen> (t ...)":
//   at every clk edge and every change of pg, trim, done, cal, eq, lclk, bgbusy, bgen or bgwin
//   (1 ps after it):
//     eq and lclk not both high; pg low: done, cal, eq, lclk, bgbusy low; bgbusy low before done;
//     cal high only while pg is high and before done, or in a window; done, once high, stays high
//     while pg is; from pg's rise to the synchronised rise (the second clk rise) the code is the
//     one it had at pg's rise, and after a pg fall after done it is the held code (every bit)
//     throughout; after done, every bit of trim, bgbusy, cal, eq and lclk as the reference below
//     gives them (with bgen low: the code at done, the others low)
//   1 ps after the synchronised rise: the code is 000000
//   each calibration: done within 12 us of pg's rise; one cal pulse, six eq and six lclk pulses;
//     no unknown code bit; the code c (t5 ? +mag : -mag) is the nearest code:
//       |vos + c LSB| <= LSB/2 + e_dec, and for |vos| > 31.5 LSB + e_dec exactly c = -+31
//   each background window run through: one eq and one lclk pulse, W2 two clk periods after W0
//   the background cases' own checks named above (codes after given windows, pulses counted)
//   at the end: at least one code accepted only through e_dec (|vos + c LSB| > LSB/2), or the
//     latch's offset was not exercised
//
// The background reference (written from rtl/trim_sar.sv's header): from 1 ps after done to pg's
// fall it keeps the held code (from the code at done), the two counts (cleared at done and at each
// clk rise with bgen low, with the up edge next), the edge the next window tests and bgwin at the
// last clk fall. A window starts at a clk rise with bgen and bgwin high and bgwin low at the fall
// before (W0): trial = the held code's sign bit s with the code c + 1/2 (up) or c - 1/2 (down) less
// the half cell's -1/2 (s = 1) or +1/2 (s = 0), the inward edge where that is beyond 31; high: bgbusy
// and cal to W2, eq to W0's fall, lclk from W1's fall to W2; the trial on trim meanwhile. At W2 the
// latch's q votes (up test q = 1, down test q = 0; else that edge's count clears), BG_K votes move
// the code one LSB (saturating at +-31; a move onto 0 keeps the sign bit: +1 down gives 100000, -1
// up gives 000000) and clear both counts; the next window tests the edge q pointed to (up after
// q = 1, down after q = 0), the inward one at +-31. pg, bgen or bgwin
// falling inside a window ends it at once with nothing counted or moved.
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

    localparam integer BG_K = 4;          // the background trim's count (trim_sar's BG_K, checked)

    logic       clk, pg;
    logic       bgen = 1'b0, bgwin = 1'b0;     // background trim off until its cases
    wire        q;
    wire  [5:0] trim;
    wire        done, cal, eq, lclk, bgbusy;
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

    trim_sar dut (.clk(clk), .pg(pg), .cmp(q), .bgen(bgen), .bgwin(bgwin), .trim(trim), .done(done),
                  .cal(cal), .eq(eq), .lclk(lclk), .bgbusy(bgbusy));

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
    logic [5:0] held_rise, held_code;
    bit         hold_active = 1'b0, done_seen = 1'b0;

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

    // ---- the background protocol's reference, written from rtl/trim_sar.sv's header (not from its
    // code); it runs from 1 ps after done until pg falls, and gives what trim, bgbusy, cal, eq and
    // lclk must be at every moment. Inputs never move on a clk edge, so each edge reads them settled.
    bit         r_valid = 1'b0;     // done seen, pg high
    bit         r_win = 1'b0;       // a window runs
    integer     r_half = 0;         // half cycles since W0: 0 W0 .. fall (eq), 1, 2 W1 .. fall, 3 (lclk)
    bit         r_bwf = 1'b0;       // bgwin at the last clk fall (0 from pg's fall until a fall reads it)
    logic [5:0] r_code, r_trial;    // the held code; the running window's trial
    bit         r_up, r_next_up;    // the running window's edge (1: up); the next window's
    integer     r_cu = 0, r_cd = 0; // consecutive votes of each edge
    integer     n_win = 0, n_cut = 0, n_move = 0, n_bgcase = 0;
    integer     w_eq = 0, w_lclk = 0;
    real        t_w0 = 0.0;                     // the running window's W0
    integer     n_bb = 0, n_bg_eq = 0, n_bg_lclk = 0, n_bg_cal = 0;   // pulses after done

    // sign-magnitude of code c; a zero keeps the sign bit s0 (a move onto 0 keeps its side)
    function automatic logic [5:0] code_bits(input integer c, input bit s0);
        code_bits = (c > 0) ? {1'b1, 5'(c)} : (c < 0) ? {1'b0, 5'(-c)} : {s0, 5'd0};
    endfunction

    // W0: the edge to test (up: the effective code c + 1/2; down: c - 1/2) and its trial. The trial
    // keeps the held code's sign bit s, and the half cell (on while cal) adds -1/2 LSB for s = 1 and
    // +1/2 for s = 0, so the trial's code is the tested one less that half; a trial beyond 31 has no
    // code: the other (inward) edge is tested.
    task automatic r_start;
        integer c, tc;
        bit     s;
        c = code_of(r_code);
        s = r_code[5];
        r_up = r_next_up;
        tc = (2 * c + (r_up ? 1 : -1) - (s ? -1 : 1)) / 2;      // exact: the numerator is even
        if (tc > 31 || tc < -31) begin
            r_up = !r_up;
            tc = (2 * c + (r_up ? 1 : -1) - (s ? -1 : 1)) / 2;
        end
        n_checks = n_checks + 1;
        if ((s && tc < 0) || (!s && tc > 0))
            fail($sformatf("bench: trial %0d against the held code's sign bit %b", tc, s));
        r_trial = {s, 5'((tc < 0) ? -tc : tc)};
        r_win = 1'b1;
        r_half = 0;
        t_w0 = $realtime;
        w_eq = 0;
        w_lclk = 0;
    endtask

    // W2: the verdict on the latch's q, the counts, a move, the next edge
    task automatic r_verdict(input logic qv);
        integer c;
        c = code_of(r_code);
        if (r_up) begin
            if (qv === 1'b1) r_cu = r_cu + 1; else r_cu = 0;
        end else begin
            if (qv === 1'b0) r_cd = r_cd + 1; else r_cd = 0;
        end
        if (r_cu == BG_K || r_cd == BG_K) begin
            c = (r_cu == BG_K) ? c + 1 : c - 1;
            if (c > 31) c = 31;
            if (c < -31) c = -31;
            r_code = code_bits(c, r_code[5]);
            r_cu = 0;
            r_cd = 0;
            n_move = n_move + 1;
        end
        r_next_up = (qv === 1'b1);                // the edge q points to
        r_win = 1'b0;
        n_win = n_win + 1;
        n_checks = n_checks + 2;
        if (w_eq != 1 || w_lclk != 1)
            fail($sformatf("window from %0.3f us: %0d eq and %0d lclk pulses, not 1 and 1", t_w0 / 1000.0,
                           w_eq, w_lclk));
        if (absr($realtime - t_w0 - 2.0 * TCLK_NS) > 0.01)
            fail($sformatf("window from %0.3f us ends after %0.3f ns, not two clk cycles", t_w0 / 1000.0,
                           $realtime - t_w0));
    endtask

    always @(posedge clk) if (r_valid && pg === 1'b1) begin
        if (bgen !== 1'b1) begin                  // bgen low at a rise after done clears the counts
            r_cu = 0;
            r_cd = 0;
            r_next_up = 1'b1;
        end
        if (r_win) begin
            r_half = r_half + 1;
            if (r_half == 4) r_verdict(q);        // W2
        end else if (bgen === 1'b1 && bgwin === 1'b1 && !r_bwf) begin
            r_start;                              // W0
        end
    end

    always @(negedge clk) begin
        r_bwf = (pg === 1'b1) && (bgwin === 1'b1);
        if (r_win) r_half = r_half + 1;
    end

    // pg, bgen or bgwin falling inside a window ends it at once: nothing moves, counts unchanged
    always @(negedge pg or negedge bgen or negedge bgwin) if (r_win) begin
        r_win = 1'b0;
        n_cut = n_cut + 1;
    end

    always @(posedge eq)   if (r_win) w_eq = w_eq + 1;
    always @(posedge lclk) if (r_win) w_lclk = w_lclk + 1;

    // pulses after done (the bgen-low case counts them)
    always @(posedge bgbusy) if (done_seen) n_bb = n_bb + 1;
    always @(posedge eq)     if (done_seen) n_bg_eq = n_bg_eq + 1;
    always @(posedge lclk)   if (done_seen) n_bg_lclk = n_bg_lclk + 1;
    always @(posedge cal)    if (done_seen) n_bg_cal = n_bg_cal + 1;

    // ---- monitors
    always @(posedge pg) begin
        t_pg = $realtime;
        rises = 0;
        held_rise = trim;
        done_seen = 1'b0;
        n_cal_pulse = 0;
        n_eq_pulse = 0;
        n_lclk_pulse = 0;
    end

    // a pg fall after done: the held code (a window's trial leaves trim at once) must hold until
    // the synchronised rise
    always @(negedge pg) begin
        r_bwf = 1'b0;
        if (done_seen) begin
            held_code = r_valid ? r_code : trim;
            hold_active = 1'b1;
        end
        r_valid = 1'b0;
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

    // done: the reference starts from the code at done, counts clear, the up edge first
    always @(posedge done) begin
        t_done = $realtime;
        done_seen = 1'b1;
        #0.001;
        r_code = trim;
        r_cu = 0;
        r_cd = 0;
        r_next_up = 1'b1;
        r_win = 1'b0;
        r_valid = (pg === 1'b1);
    end

    always @(posedge clk) t_rise = $realtime;

    always @(posedge cal)  n_cal_pulse  = n_cal_pulse + 1;
    always @(posedge eq)   n_eq_pulse   = n_eq_pulse + 1;
    always @(posedge lclk) n_lclk_pulse = n_lclk_pulse + 1;

    always @(clk or pg or trim or done or cal or eq or lclk or bgbusy or bgen or bgwin) begin
        #0.001;
        n_checks = n_checks + 1;
        if (eq === 1'b1 && lclk === 1'b1)
            fail("eq and lclk high together");
        if (pg === 1'b0) begin
            n_checks = n_checks + 1;
            if (done !== 1'b0 || cal !== 1'b0 || eq !== 1'b0 || lclk !== 1'b0 || bgbusy !== 1'b0)
                fail($sformatf("pg low, yet done %b cal %b eq %b lclk %b bgbusy %b", done, cal, eq, lclk,
                               bgbusy));
        end
        n_checks = n_checks + 1;
        if (cal !== 1'b0 && !(pg === 1'b1 && done === 1'b0 && !done_seen) && !(r_valid && r_win))
            fail($sformatf("cal %b outside pg high before done and outside a window (pg %b done %b)",
                           cal, pg, done));
        if (!r_valid) begin
            n_checks = n_checks + 1;
            if (bgbusy !== 1'b0) fail($sformatf("bgbusy %b before done or with pg low", bgbusy));
        end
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
        // after done: the held code outside windows (with bgen low it never moves), the trial only
        // while a window runs; bgbusy and cal high from W0 to W2, eq in W0's high half, lclk in W1's
        // low half
        if (pg === 1'b1 && r_valid) begin
            n_checks = n_checks + 5;
            if (r_win && trim !== r_trial)
                fail($sformatf("code %b in a window, not its trial %b", trim, r_trial));
            if (!r_win && trim !== r_code)
                fail($sformatf("code %b outside a window, not the held code %b", trim, r_code));
            if (bgbusy !== r_win) fail($sformatf("bgbusy %b, not %b", bgbusy, r_win));
            if (cal !== r_win) fail($sformatf("cal %b after done, not %b", cal, r_win));
            if (eq !== (r_win && r_half == 0)) fail($sformatf("eq %b after done, not %b", eq, r_win && r_half == 0));
            if (lclk !== (r_win && r_half == 3))
                fail($sformatf("lclk %b after done, not %b", lclk, r_win && r_half == 3));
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

    // ---- the background cases' helpers (bgen and bgwin move only in the middle of a clk half)
    integer     ca;                                 // the code after a window

    function automatic string kind_name(input integer k);
        if (k == 0) kind_name = "bgwin";
        else if (k == 1) kind_name = "bgen";
        else kind_name = "pg";
    endfunction
    logic [5:0] w_trial;                            // trim in the last window's W1 (its trial)
    real        t_bb = 0.0, t_bb_last = 0.0;        // the last two bgbusy rises

    always @(posedge bgbusy) begin
        t_bb_last = t_bb;
        t_bb = $realtime;
    end

    function automatic integer absi(input integer x);
        absi = (x < 0) ? -x : x;
    endfunction

    // the raw offset whose nearest code is c, with residual r LSB: vos + c LSB = r LSB
    function automatic real vos_for(input integer c, input real r);
        vos_for = (r - c) * LSB;
    endfunction

    // pg rises with bgen at en; the foreground calibration of v is judged as every other
    task automatic bg_begin(input string name, input real v, input bit en);
        case_name = name;
        n_bgcase = n_bgcase + 1;
        vos = v;
        voff = VOFF;
        bgen = en;
        pg_up;
        judge(v);
    endtask

    task automatic bg_end;
        #(200.0);
        pg_fall(nph % 2);
        bgen = 1'b0;
        bgwin = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // bgwin rises in the middle of the next clk-low half: W0 is the rise after it
    task automatic bg_rise;
        @(negedge clk);
        #(0.5 * (TCLK_NS - thi));
        bgwin = 1'b1;
    endtask

    // one window run through: bgwin rises in a clk-low half, is held to W2 and falls in the middle
    // of the clk-high half after W2; the code after it is returned. Called again at once, the next
    // W0 comes one clk cycle after W2 (a window every 3 clk cycles).
    task automatic bg_window(output integer c_after);
        bg_rise;
        @(posedge clk);                           // W0
        @(posedge clk);                           // W1
        #1.0;
        w_trial = trim;
        @(posedge clk);                           // W2
        #(0.5 * thi);
        c_after = code_of(trim);
        bgwin = 1'b0;
    endtask

    // n windows, each must leave the code c
    task automatic bg_hold(input integer n, input integer c, input string what);
        integer w;
        for (w = 1; w <= n; w = w + 1) begin
            bg_window(ca);
            check(ca == c, $sformatf("%s: code %0d after window %0d, not %0d", what, ca, w, c));
        end
    endtask

    // bgen low across one clk rise, between windows: the counts clear and the up edge is next
    task automatic bg_clear;
        @(negedge clk);
        #(0.5 * (TCLK_NS - thi));
        bgen = 1'b0;
        @(negedge clk);
        #(0.5 * (TCLK_NS - thi));
        bgen = 1'b1;
    endtask

    // n windows back to back toward the nearest code `target`: every move one LSB toward it (never
    // away, never past it), the windows 3 clk cycles apart (bgbusy's rises); reached is the window
    // after which the code first equals target (0: it did already, -1: never)
    task automatic bg_track(input integer n, input integer target, output integer reached);
        integer w, c0;
        c0 = code_of(trim);
        reached = (c0 == target) ? 0 : -1;
        for (w = 1; w <= n; w = w + 1) begin
            bg_window(ca);
            if (w > 1)
                check(absr(t_bb - t_bb_last - 3.0 * TCLK_NS) < 0.01,
                      $sformatf("bgbusy rose %0.3f ns after the last window's, not 3 clk cycles", t_bb - t_bb_last));
            if (ca != c0)
                check(c0 != target && ca - c0 == ((target > c0) ? 1 : -1),
                      $sformatf("window %0d: code %0d -> %0d, not one LSB toward the nearest code %0d", w, c0,
                                ca, target));
            if (reached < 0 && ca == target) reached = w;
            c0 = ca;
        end
    endtask

    // after done the raw offset moves from c0's (residual r0) to the nearest code c1's (residual r1):
    // the code must walk to c1 and stay there. After done the up edge is tested first, and each
    // window tests the edge the last q pointed to, so with every test of the needed edge voting
    // c1 is reached after BG_K |c1 - c0| windows upward and BG_K |c1 - c0| + 1 downward (the first
    // window, an up test, says stay), within 2 BG_K - 1 windows per LSB (the reference checks each
    // move's window too); 8 windows more hold.
    task automatic bg_move_case(input string name, input integer c0, input real r0, input integer c1,
                                input real r1);
        integer d, reached;
        bg_begin(name, vos_for(c0, r0), 1'b1);
        vos = vos_for(c1, r1);
        d = absi(c1 - c0);
        bg_track(2 * BG_K * d + 8, c1, reached);
        check(reached == BG_K * d + ((c1 < c0) ? 1 : 0),
              $sformatf("code %0d reached after %0d windows, not %0d (%0d LSB, from %0d)", c1, reached,
                        BG_K * d + ((c1 < c0) ? 1 : 0), d, c0));
        check(reached <= (2 * BG_K - 1) * d,
              $sformatf("code %0d reached after %0d windows, more than 2 BG_K - 1 = %0d a LSB (%0d LSB)",
                        c1, reached, 2 * BG_K - 1, d));
        check(code_of(trim) == c1, $sformatf("code %0d at the end, not %0d", code_of(trim), c1));
        bg_end;
    endtask

    // a window cut short in the middle of its half cycle h (0: W0's high half, eq high; 1: W0's low
    // half; 2: W1's high half; 3: W1's low half, lclk high) by kind 0: bgwin, 1: bgen, 2: pg falling;
    // 1 ps later trim must be the held code and cal, eq, lclk and bgbusy low. bgwin is low after it.
    task automatic bg_cut(input integer kind, input integer h);
        logic [5:0] held;
        bg_rise;
        @(posedge clk);                           // W0
        if (h >= 2) @(posedge clk);               // W1
        #((h % 2) ? thi + 0.5 * (TCLK_NS - thi) : 0.5 * thi);
        held = r_code;
        check(bgbusy === 1'b1, "bench: no window running to cut");
        if (kind == 0) bgwin = 1'b0;
        else if (kind == 1) bgen = 1'b0;
        else pg = 1'b0;
        #0.001;
        check(trim === held && bgbusy === 1'b0 && cal === 1'b0 && eq === 1'b0 && lclk === 1'b0,
              $sformatf("1 ps after the cut: trim %b (held %b), bgbusy %b cal %b eq %b lclk %b", trim, held,
                        bgbusy, cal, eq, lclk));
        #(5.0);
        bgwin = 1'b0;
    endtask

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


        // ---- background trim (bgen, bgwin), 50% duty unless named; bgen is set while pg is low
        // (or between windows), so every calibration below is also a foreground case
        case_name = "bench";
        check(dut.BG_K == BG_K, $sformatf("trim_sar's BG_K %0d, the bench's %0d", dut.BG_K, BG_K));

        // bgen low: windows change nothing; the raw offset moved 1.9 LSB after done
        bg_begin("background off (bgen low)", vos_for(-3, 0.2), 1'b0);
        vos = vos_for(-1, 0.3);
        n = n_bb + n_bg_eq + n_bg_lclk + n_bg_cal;
        bg_hold(12, -3, "bgen low");
        check(n_bb + n_bg_eq + n_bg_lclk + n_bg_cal == n,
              $sformatf("%0d bgbusy, eq, lclk or cal pulses with bgen low", n_bb + n_bg_eq + n_bg_lclk + n_bg_cal - n));
        bg_end;

        // correct codes hold: residuals 0.2-0.3 LSB, 20 windows (10 tests of each edge) each, both
        // signs, code 0 (from the foreground: sign bit 0), +-31 with the outward test replaced
        for (i = 0; i < 9; i = i + 1) begin
            k = (i == 0) ? 5 : (i == 1) ? -9 : (i == 2) ? 0 : (i == 3) ? 0 : (i == 4) ? 17
              : (i == 5) ? -24 : (i == 6) ? 31 : (i == 7) ? -31 : 31;
            b = (i == 0) ? -0.25 : (i == 1) ? 0.3 : (i == 2) ? 0.2 : (i == 3) ? -0.28 : (i == 4) ? 0.3
              : (i == 5) ? -0.3 : (i == 6) ? 0.3 : (i == 7) ? -0.3 : -13.4;
            bg_begin($sformatf("correct code %0d holds, residual %0.2f LSB", k, b), vos_for(k, b), 1'b1);
            if (k == 0) check(trim === 6'b000000, $sformatf("code %b from the foreground, not 000000", trim));
            bg_hold(20, k, "a correct code");
            if (k == 31 || k == -31)
                check(w_trial === ((k > 0) ? 6'b111111 : 6'b011111),
                      $sformatf("trial %b at code %0d, not the inward test's", w_trial, k));
            bg_end;
        end

        // +0 (sign bit 1): code +1, the raw offset moved to code 0's; the code steps down onto 0
        // keeping its sign bit, then holds there (trials +1 and +0)
        bg_begin("code +1 steps down onto +0 and holds", vos_for(1, 0.2), 1'b1);
        vos = vos_for(0, 0.2);
        bg_hold(BG_K, 1, "onto +0");
        bg_hold(1, 0, "onto +0");
        check(trim === 6'b100000, $sformatf("code %b after the step onto 0 from +1, not 100000", trim));
        bg_hold(20, 0, "+0 holds");
        check(trim === 6'b100000, $sformatf("code %b, not 100000", trim));
        bg_end;

        // the raw offset moved after done by 1.5 LSB (to 1 and to 2 LSB away, each way, across 0)
        // and by several LSB
        bg_move_case("raw offset +1.5 LSB after done: +6 to +4", 6, 0.2, 4, -0.3);
        bg_move_case("raw offset -1.5 LSB after done: -6 to -5", -6, 0.2, -5, -0.3);
        bg_move_case("raw offset +1.5 LSB after done: -4 to -5", -4, -0.2, -5, 0.3);
        bg_move_case("raw offset +1.5 LSB after done: +2 to 0", 2, 0.2, 0, -0.3);
        check(trim === 6'b100000, "bench: the +2 to 0 case did not end on +0");
        bg_move_case("raw offset -1.5 LSB after done: -1 to 0", -1, 0.2, 0, -0.3);
        bg_move_case("raw offset +5.3 LSB after done: +12 to +7", 12, -0.1, 7, 0.2);
        bg_move_case("raw offset -5.65 LSB after done: -3 to +3", -3, -0.1, 3, 0.25);
        set_duty(0.4);
        bg_move_case("raw offset -5.65 LSB after done: -3 to +3, duty 40%", -3, -0.1, 3, 0.25);
        set_duty(0.6);
        bg_move_case("raw offset +5.3 LSB after done: +12 to +7, duty 60%", 12, -0.1, 7, 0.2);
        set_duty(0.5);

        // K exactly, up edge: 3 votes (windows 1-3, each vote retests up) do not move; a
        // disagreeing up test (window 4) clears the count and the down edge is next (window 5,
        // stay); then 4 up votes do (window 9)
        bg_begin("BG_K up votes", vos_for(4, -0.1), 1'b1);
        vos = vos_for(4, -0.8);
        bg_hold(BG_K - 1, 4, "BG_K - 1 up votes");
        vos = vos_for(4, -0.1);
        bg_hold(1, 4, "a disagreeing up test");
        vos = vos_for(4, -0.8);
        bg_hold(BG_K, 4, "a down test, then BG_K - 1 up votes after the disagreeing test");
        bg_hold(1, 5, "the BG_K-th up vote");
        bg_end;
        // K exactly, down edge: window 1 tests up (stay), 3 votes (windows 2-4), a disagreeing
        // down test (window 5; up next: window 6, stay), then the 4th vote after it moves (window 10)
        bg_begin("BG_K down votes", vos_for(4, -0.1), 1'b1);
        vos = vos_for(4, 0.7);
        bg_hold(BG_K, 4, "an up test, then BG_K - 1 down votes");
        vos = vos_for(4, -0.1);
        bg_hold(1, 4, "a disagreeing down test");
        vos = vos_for(4, 0.7);
        bg_hold(BG_K, 4, "an up test, then BG_K - 1 down votes after the disagreeing test");
        bg_hold(1, 3, "the BG_K-th down vote");
        bg_end;

        // saturation: the code walks to +-31 and stops there (it never wraps): every window then
        // runs the inward test; with the raw offset back to +-30's, BG_K windows (all inward tests)
        // move it one step in
        for (s = -1; s <= 1; s = s + 2) begin
            bg_begin($sformatf("saturation at %0d", 31 * s), vos_for(29 * s, 0.2 * s), 1'b1);
            vos = vos_for(33 * s, 0.0);
            bg_track(2 * 2 * BG_K + 12, 31 * s, n);
            check(n == 2 * BG_K + ((s < 0) ? 1 : 0), $sformatf("code %0d reached after %0d windows, not %0d",
                                                                31 * s, n, 2 * BG_K + ((s < 0) ? 1 : 0)));
            check(code_of(trim) == 31 * s, $sformatf("code %0d, not %0d", code_of(trim), 31 * s));
            check(w_trial === ((s > 0) ? 6'b111111 : 6'b011111),
                  $sformatf("trial %b at code %0d, not the inward test's", w_trial, 31 * s));
            vos = vos_for(30 * s, 0.0);
            bg_hold(BG_K - 1, 31 * s, "inward votes");
            bg_hold(1, 30 * s, "the BG_K-th inward vote");
            bg_hold(8, 30 * s, "one step in");
            bg_end;
        end

        // windows cut short by bgwin and by bgen, at each half cycle of the window: the counts
        // stand at 2 up votes and the cut window tests up; nothing moves. After a bgwin cut the
        // counts and the edge are unchanged: the 2nd complete window moves the code (two more up
        // votes); after a bgen cut (bgen low across a clk rise) they are cleared: the 4th does
        bg_begin("cut windows", vos_for(-4, -0.1), 1'b1);
        for (i = 0; i < 8; i = i + 1) begin
            k = code_of(trim);
            case_name = $sformatf("window cut by %s in half cycle %0d, code %0d", kind_name(i / 4), i % 4, k);
            vos = vos_for(k, -0.8);
            bg_clear;
            bg_hold(2, k, "2 up votes");
            n = n_cut;
            bg_cut(i / 4, i % 4);
            check(n_cut == n + 1, "bench: the reference saw no cut");
            if (i >= 4) begin
                @(posedge clk);
                @(negedge clk);
                #(0.5 * (TCLK_NS - thi));
                bgen = 1'b1;
            end
            bg_hold((i < 4) ? 1 : BG_K - 1, k, "after the cut");
            bg_hold(1, k + 1, "the move after the cut");
        end
        bg_end;

        // windows cut short by pg at each half cycle: trim back to the held code at once, held
        // while pg is low; then a new calibration and windows again
        for (i = 0; i < 4; i = i + 1) begin
            k = 3 * i - 7;
            bg_begin($sformatf("window cut by pg in half cycle %0d", i), vos_for(k, 0.1), 1'b1);
            vos = vos_for(k, -0.8);
            bg_hold(2, k, "2 up votes");
            bg_cut(2, i);
            vos = vos_for(-k + 2, 0.15);
            #(700.0 + 100.0 * i);
            wait_clear(50.0);
            case_name = {case_name, ", new calibration"};
            pg = 1'b1;
            judge(vos);
            bg_hold(4, -k + 2, "windows after the new calibration");
            bg_end;
        end

        // bgwin high before done and through it is ignored: risen while pg is low, mid-calibration
        // (in the low half before E8) and just before done's rise (in the low half before E16); no
        // window until it has fallen across a clk fall and risen again, which gives exactly one
        for (i = 0; i < 3; i = i + 1) begin
            if (i == 0) case_name = "bgwin high before done, from pg low";
            else if (i == 1) case_name = "bgwin high before done, from the low half before E8";
            else case_name = "bgwin high before done, from the low half before E16 (done's rise)";
            n_bgcase = n_bgcase + 1;
            vos = vos_for(8, 0.2);
            voff = VOFF;
            bgen = 1'b1;
            if (i == 0) bgwin = 1'b1;
            pg_up;
            if (i > 0) begin
                repeat ((i == 1) ? 9 : 17) @(posedge clk);
                @(negedge clk);
                #(0.5 * (TCLK_NS - thi));
                check(done === 1'b0, "bench: bgwin's rise came after done");
                bgwin = 1'b1;
                if (i == 2) begin
                    @(posedge clk);
                    #1.0;
                    check(done === 1'b1, "bench: bgwin's rise was not in the low half before done's rise");
                end
            end
            judge(vos);
            n = n_bb;
            repeat (8) @(posedge clk);
            check(n_bb == n, $sformatf("%0d windows from a bgwin risen before done", n_bb - n));
            #(0.5 * thi);
            bgwin = 1'b0;
            bg_hold(1, 8, "the first window after bgwin fell");
            check(n_bb == n + 1, $sformatf("%0d windows, not 1", n_bb - n));
            bg_end;
        end

        // bgwin held high: one window; low inside a clk-high half (no clk fall sees it): no new one;
        // low across a fall and risen in a clk-high half (the next fall sees it high): none; low
        // across a fall and risen in a clk-low half: one
        bg_begin("bgwin held high", vos_for(-10, 0.1), 1'b1);
        n = n_bb;
        bg_rise;
        repeat (12) @(posedge clk);
        check(n_bb == n + 1, $sformatf("%0d windows from one bgwin rise held 12 cycles, not 1", n_bb - n));
        #(0.25 * thi);
        bgwin = 1'b0;
        #(0.35 * thi);
        bgwin = 1'b1;
        repeat (4) @(posedge clk);
        check(n_bb == n + 1, "a window from a bgwin low pulse that no clk fall saw");
        #(0.5 * thi);
        bgwin = 1'b0;
        @(posedge clk);
        #(0.5 * thi);
        bgwin = 1'b1;
        repeat (4) @(posedge clk);
        check(n_bb == n + 1, "a window from a bgwin rise in a clk-high half");
        #(0.5 * thi);
        bgwin = 1'b0;
        bg_hold(1, -10, "a rise in a clk-low half");
        check(n_bb == n + 2, $sformatf("%0d windows in all, not 2", n_bb - n));
        bg_end;

        // the latch's offset must have moved a decision past a boundary somewhere
        case_name = "bench";
        check(n_edec > 0, "no code was accepted only through e_dec: the latch offset was not exercised");

        $display("sar_tb: %0d calibrations (%0d of them after a pg drop or glitch), %0d checks; e_dec %0.2f uV (latch offset 2 mV, G %0.1f); %0d codes accepted only through e_dec, %0d saturated; done at most %0.3f us after pg's rise",
                 n_cal, n_drop, n_checks, E_DEC * 1.0e6, G_DEC, n_edec, n_sat, t_done_max / 1000.0);
        $display("sar_tb: background: %0d cases, %0d windows run through, %0d cut short, %0d code moves",
                 n_bgcase, n_win, n_cut, n_move);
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
