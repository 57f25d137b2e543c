// trim_sar: calibration controller of PeggedOffsetOTA.
//
// Sets the six-bit signed trim code of the input-offset DAC by successive
// approximation, reading the amplifier through the StrongARM latch (cmp).
// trim[5] is the sign t5 (1: units steered to d1n, positive code), trim[4:0]
// the magnitude t4..t0.
//
// Sign line (R1): q = 1 (outp > outn) means the code must rise. The sign
// decision, taken at trial code 0 (sign 0, magnitude 0), sets trim[5] = q.
// Each magnitude bit, MSB first, is set for its trial and kept if the q read
// for it equals the sign decision's q. The DAC's half-unit cell is on while
// cal is high, so each trial sits half an LSB low and the kept code rounds
// to nearest; nothing here handles it beyond cal.
//
// Schedule (R5), on both edges of clk, 2 cycles a decision:
//   rising  R0: sample q, move the code, eq high
//   falling F0: eq low                           (equalize = clk high time)
//   rising  R1: nothing
//   falling F1: lclk high, neither code nor eq moves
//   rising  R2 (the next R0): sample q, lclk low (integration = 1 cycle)
// Sequence, counted in rising edges E0.. after the synchronised pg rise (E0,
// the second clk rise after pg, where the code is cleared):
//   E4  cal high, eq high, trial code 0 (sign decision)
//   E6  sign decided, trial t4       E8..E14  t4..t1 decided, next trial
//   E16 t0 decided, cal low, done high; lclk and eq stop
// done follows pg by 17 cycles plus pg's phase to the next clk rise (<= 18
// cycles, 9 us at 2 MHz).
//
// pg low resets the synchroniser, the sequencer and the control outputs at
// once (done, cal, eq, lclk low) but not the code, which holds from done
// until the next synchronised pg rise clears it and starts a new sequence.
// After the very first power-up the code registers hold no reset value: in
// silicon they come up random (unknown, X, in simulation) and stay so until
// the first synchronised pg rise.
//
// eq and lclk are each one AND gate on two flops clocked on opposite edges.
//
// Background mode (bgen high; off by default). With bgen low nothing below acts: the code holds
// from done to the next pg, as above. With bgen high, after done, each bgwin rise (the
// converter's reset window: its integrating capacitors shorted or open, its summing nodes not
// read) starts one window of two clk cycles that runs one integrating decision exactly as a
// foreground decision, on a trial code next to the held code c:
//   rising  W0: bgbusy and cal high, trial code out, eq high
//   falling     eq low                                (equalize = clk high time)
//   falling     lclk high                             (integration = 1 cycle, as foreground)
//   rising  W2: sample q, lclk low, cal and bgbusy low, the held code out (moved or not)
// bgwin is sampled at every falling edge; a window starts at a rising edge where bgwin is high
// and was low at the falling edge before, so bgwin rises while clk is low, at least the setup
// before the rise, and a window can follow a window one cycle after it (W0, W2, next W0 at W3).
// Held high, bgwin gives one window; a new one needs a fall and a rise. A bgwin high before
// done, or at done's rise, is ignored until it has fallen.
//
// The two edges of the nearest-code band (up first after each done):
//   up   test: the effective code c + 1/2       down test: c - 1/2
// cal is high in the window, so the half-unit cell is on and takes 1/2 LSB toward zero from
// the side of the trial's sign bit t5 (the DAC's half cell, as in every foreground decision):
//   t5 = 1 (c >= 0): up trial {1, |c| + 1}, down trial {1, |c|}
//   t5 = 0 (c <= 0): up trial {0, |c|},     down trial {0, |c| + 1}
// so each test keeps the held code's sign bit and adds 0 or 1 to its magnitude. At |c| = 31
// the outward test has no trial (no code 32): the window runs the inward test instead.
// Verdicts (q = 1: the effective offset is below zero, the code must rise, as foreground):
//   up test, q = 1: one vote to move up;   q = 0: the up count is cleared
//   down test, q = 0: one vote to move down; q = 1: the down count is cleared
// BG_K consecutive votes of one edge move c by one LSB that way (saturating at +-31) and clear
// both counts; the code therefore rests on the nearest code with a one-LSB dead zone.
// The next window tests the edge that q pointed to (up after q = 1, down after q = 0): on the
// nearest code every test says "stay", so the edges alternate; a vote is followed by a test of
// the same edge, so a move needs BG_K consecutive windows once its edge is tested, and a walk
// of n LSB takes n BG_K windows, one more when the first window tests the other edge: within
// 2 BG_K - 1 windows per LSB. (Strict alternation would take 2 BG_K windows per LSB from the
// second LSB on, and for the first when the other edge is tested first.)
// The trial lives in its own register and reaches trim only while bgbusy is high: pg, bgen or
// bgwin falling before bgbusy does ends the window at once (cal, eq, lclk and bgbusy low, the
// held code on trim) and moves nothing. The converter's reset must cover the window and
// 100 ns after bgbusy falls, when the gates reconnect and the outputs settle in its reset
// feedback. bgen low clears the counts; pg low clears them and ends any window.

`timescale 1ns / 1ps

module trim_sar #(
    // BG_K: consecutive agreeing tests of one edge that move the code in background mode.
    // From the decision's error (doc/yield.md, `make yield` on the stage-5 tree): per decision
    // the noise is at most 26.5 uV rms at the input (ss_hot: the amplifier's 1 kHz-500 ns noise
    // and the latch's over G_T), and the latch's offset over G_T at most 3 x 1.64 mV / 110.4 =
    // 45 uV (3 sigma, ss_hot). A held code whose nearer edge is 0.2 LSB (92 uV at 0.46 mV)
    // from zero sees a wrong vote on that edge with p = Q((92 - 45) / 26.5) = 0.038; 10^4
    // windows test that edge 5000 times, and a run of BG_K wrong votes among them has a
    // chance near 5000 p^BG_K: 1.0e-2 for 4, 3.7e-1 for 3. So 4: such a code does not move in
    // 10^4 windows (the bgtrack bench counts it on the model), and a walk of n LSB takes 4 n
    // windows, 4 n + 1 when the first window tests the other edge.
    parameter int BG_K = 4
) (
    input  logic       clk,    // 2 MHz calibration clock, both edges used
    input  logic       pg,     // power good, active high; low is the reset
    input  logic       cmp,    // latch output q: 1 when outp > outn
    input  logic       bgen,   // background trim enabled (low: the code holds from done to pg)
    input  logic       bgwin,  // the converter's reset window: a rise requests one decision
    output logic [5:0] trim,   // {t5 sign, t4..t0 magnitude}
    output logic       done,   // calibration finished, code valid
    output logic       cal,    // gates to vcm, pins open, half-unit cell on
    output logic       eq,     // first-stage and output equalize
    output logic       lclk,   // latch clock: rises to fire, falls at sampling
    output logic       bgbusy  // a background window runs: keep the converter in reset
);

    logic       pg_s1, pg_s2;   // pg synchroniser
    logic [4:0] cnt;            // rising edges since the synchronised pg rise
    logic       ph;             // first cycle of a decision: R0 .. R1
    logic       intg;           // second cycle of a decision: R1 .. R2
    logic       ph_nf;          // not ph, taken at the falling edge: ends eq
    logic       intg_f;         // intg, taken at the falling edge: starts lclk
    logic       fg_cal;         // foreground calibration's cal
    logic [5:0] code;           // the held code

    // Rising-edge sequencer; pg low resets it asynchronously.
    always_ff @(posedge clk or negedge pg) begin
        if (!pg) begin
            pg_s1 <= 1'b0;
            pg_s2 <= 1'b0;
            cnt   <= '0;
            ph    <= 1'b0;
            intg  <= 1'b0;
            fg_cal <= 1'b0;
            done  <= 1'b0;
        end else begin
            pg_s1 <= 1'b1;
            pg_s2 <= pg_s1;
            if (pg_s2 && !done) begin
                cnt  <= cnt + 5'd1;
                // each flag is set from cnt + 1, the count after this edge
                ph   <= (cnt >= 5'd3) && (cnt <= 5'd13) &&  cnt[0];  // E4, E6 .. E14
                intg <= (cnt >= 5'd4) && (cnt <= 5'd14) && !cnt[0];  // E5, E7 .. E15
                fg_cal <= (cnt >= 5'd3) && (cnt <= 5'd14);           // E4 .. E15
                done <= (cnt == 5'd15);                              // E16
            end
        end
    end

    // Falling-edge flops; pg low resets them asynchronously.
    always_ff @(negedge clk or negedge pg) begin
        if (!pg) begin
            ph_nf  <= 1'b0;
            intg_f <= 1'b0;
        end else begin
            ph_nf  <= !ph;
            intg_f <= intg;
        end
    end

    // ---- background windows
    logic       bw_f;           // bgwin at the last falling edge: a window starts on its rise
    logic       wbusy;          // a window runs: W0 .. W2
    logic       wph;            // first cycle of the window: W0 .. W1
    logic       wint;           // second cycle: W1 .. W2
    logic       wph_nf;         // not wph, taken at the falling edge: ends the window's eq
    logic       wint_f;         // wint, taken at the falling edge: starts the window's lclk
    logic [5:0] trial;          // the window's trial code, on trim while wbusy
    logic       wup;            // the running window tests the up edge
    logic       next_up;        // the edge the next window tests (up first after done)
    logic [2:0] cnt_up, cnt_dn; // consecutive votes of each edge, 0 .. BG_K - 1

    // Any of pg, bgen, bgwin low ends a window at once.
    wire bg_ok = pg & bgen & bgwin;

    // The edge a window started now would test, and its trial: the held code's sign bit and its
    // magnitude plus 0 or 1 (see the header); at |c| = 31 the outward test is replaced.
    wire       mag_full = (code[4:0] == 5'd31);
    wire       plus_req = code[5] ? next_up : !next_up;    // the wanted test needs |c| + 1
    wire       up_now   = (plus_req && mag_full) ? !next_up : next_up;
    wire       plus_now = code[5] ? up_now : !up_now;
    wire [5:0] trial_now = {code[5], code[4:0] + {4'd0, plus_now}};

    always_ff @(negedge clk or negedge pg) begin
        if (!pg) bw_f <= 1'b0;
        else     bw_f <= bgwin;
    end

    // The window's sequencer: started by a bgwin rise after done, ended at W2 or at once when
    // bg_ok falls.
    always_ff @(posedge clk or negedge bg_ok) begin
        if (!bg_ok) begin
            wbusy <= 1'b0;
            wph   <= 1'b0;
            wint  <= 1'b0;
        end else if (!wbusy) begin
            if (done && !bw_f) begin               // bgwin high now (bg_ok), low at the last fall
                wbusy <= 1'b1;
                wph   <= 1'b1;
            end
        end else if (wph) begin                    // W1
            wph  <= 1'b0;
            wint <= 1'b1;
        end else begin                             // W2
            wint  <= 1'b0;
            wbusy <= 1'b0;
        end
    end

    always_ff @(negedge clk or negedge pg) begin
        if (!pg) begin
            wph_nf <= 1'b0;
            wint_f <= 1'b0;
        end else begin
            wph_nf <= !wph;
            wint_f <= wint;
        end
    end

    // The window's trial and edge, loaded at W0; the counts and the next edge, moved at W2.
    always_ff @(posedge clk or negedge pg) begin
        if (!pg) begin
            trial   <= 6'd0;
            wup     <= 1'b1;
            next_up <= 1'b1;
            cnt_up  <= 3'd0;
            cnt_dn  <= 3'd0;
        end else if (!done || !bgen) begin
            next_up <= 1'b1;
            cnt_up  <= 3'd0;
            cnt_dn  <= 3'd0;
        end else if (bg_ok && !wbusy && !bw_f) begin        // W0
            trial <= trial_now;
            wup   <= up_now;
        end else if (bg_ok && wbusy && wint) begin          // W2: cmp is this window's q
            next_up <= cmp;                        // the edge q points to (see the header)
            if (wup) begin
                if (!cmp)                          cnt_up <= 3'd0;
                else if (cnt_up == 3'(BG_K - 1)) begin cnt_up <= 3'd0; cnt_dn <= 3'd0; end
                else                               cnt_up <= cnt_up + 3'd1;
            end else begin
                if (cmp)                           cnt_dn <= 3'd0;
                else if (cnt_dn == 3'(BG_K - 1)) begin cnt_up <= 3'd0; cnt_dn <= 3'd0; end
                else                               cnt_dn <= cnt_dn + 3'd1;
            end
        end
    end

    // BG_K-th vote of the running window's edge, read at W2
    wire move_up = bg_ok && wbusy && wint &&  wup &&  cmp && (cnt_up == 3'(BG_K - 1));
    wire move_dn = bg_ok && wbusy && wint && !wup && !cmp && (cnt_dn == 3'(BG_K - 1));

    // Each gate's inputs change on opposite edges, and pg low takes every
    // input to 0, so neither output glitches in operation or at reset; a
    // window's flops are cleared at once when it is cut short.
    assign eq     = (ph && ph_nf) || (wph && wph_nf);      // R0 .. F0; W0 .. its fall
    assign lclk   = (intg && intg_f) || (wint && wint_f);  // F1 .. R2; W1's fall .. W2
    assign cal    = fg_cal || wbusy;
    assign bgbusy = wbusy;
    assign trim   = wbusy ? trial : code;

    // Held code: no reset (it must hold through pg low); cleared at the synchronised pg rise,
    // moved only at the sampling edges of the sequence, and after done only at a window's W2.
    always_ff @(posedge clk) begin
        if (pg_s1 && !pg_s2) begin
            code <= 6'd0;
        end else if (pg_s2 && !done) begin
            case (cnt)
                5'd5:  begin code[5] <= cmp;                    code[4] <= 1'b1; end
                5'd7:  begin if (cmp != code[5]) code[4] <= 1'b0; code[3] <= 1'b1; end
                5'd9:  begin if (cmp != code[5]) code[3] <= 1'b0; code[2] <= 1'b1; end
                5'd11: begin if (cmp != code[5]) code[2] <= 1'b0; code[1] <= 1'b1; end
                5'd13: begin if (cmp != code[5]) code[1] <= 1'b0; code[0] <= 1'b1; end
                5'd15: begin if (cmp != code[5]) code[0] <= 1'b0;                  end
                default: ;
            endcase
        end else if (move_up) begin                // c + 1, saturating at +31
            if (code[5])                     code[4:0] <= mag_full ? code[4:0] : code[4:0] + 5'd1;
            else if (code[4:0] == 5'd0)      code <= 6'b100001;
            else                             code[4:0] <= code[4:0] - 5'd1;
        end else if (move_dn) begin                // c - 1, saturating at -31
            if (!code[5])                    code[4:0] <= mag_full ? code[4:0] : code[4:0] + 5'd1;
            else if (code[4:0] == 5'd0)      code <= 6'b000001;
            else                             code[4:0] <= code[4:0] - 5'd1;
        end
    end

endmodule
