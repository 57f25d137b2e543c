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

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,   // 2 MHz calibration clock, both edges used
    input  logic       pg,    // power good, active high; low is the reset
    input  logic       cmp,   // latch output q: 1 when outp > outn
    output logic [5:0] trim,  // {t5 sign, t4..t0 magnitude}
    output logic       done,  // calibration finished, code valid
    output logic       cal,   // inputs shorted, half-unit cell on
    output logic       eq,    // first-stage and output equalize
    output logic       lclk   // latch clock: rises to fire, falls at sampling
);

    logic       pg_s1, pg_s2;   // pg synchroniser
    logic [4:0] cnt;            // rising edges since the synchronised pg rise
    logic       ph;             // first cycle of a decision: R0 .. R1
    logic       intg;           // second cycle of a decision: R1 .. R2
    logic       ph_nf;          // not ph, taken at the falling edge: ends eq
    logic       intg_f;         // intg, taken at the falling edge: starts lclk

    // Rising-edge sequencer; pg low resets it asynchronously.
    always_ff @(posedge clk or negedge pg) begin
        if (!pg) begin
            pg_s1 <= 1'b0;
            pg_s2 <= 1'b0;
            cnt   <= '0;
            ph    <= 1'b0;
            intg  <= 1'b0;
            cal   <= 1'b0;
            done  <= 1'b0;
        end else begin
            pg_s1 <= 1'b1;
            pg_s2 <= pg_s1;
            if (pg_s2 && !done) begin
                cnt  <= cnt + 5'd1;
                // each flag is set from cnt + 1, the count after this edge
                ph   <= (cnt >= 5'd3) && (cnt <= 5'd13) &&  cnt[0];  // E4, E6 .. E14
                intg <= (cnt >= 5'd4) && (cnt <= 5'd14) && !cnt[0];  // E5, E7 .. E15
                cal  <= (cnt >= 5'd3) && (cnt <= 5'd14);             // E4 .. E15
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

    // Each gate's inputs change on opposite edges, and pg low takes every
    // input to 0, so neither output glitches in operation or at reset.
    assign eq   = ph && ph_nf;      // R0 (ph rises) .. F0 (ph_nf falls)
    assign lclk = intg && intg_f;   // F1 (intg_f rises) .. R2 (intg falls)

    // Trim code: no reset (it must hold through pg low); cleared at the
    // synchronised pg rise, moved only at the sampling edges of the sequence.
    always_ff @(posedge clk) begin
        if (pg_s1 && !pg_s2) begin
            trim <= 6'd0;
        end else if (pg_s2 && !done) begin
            case (cnt)
                5'd5:  begin trim[5] <= cmp;                    trim[4] <= 1'b1; end
                5'd7:  begin if (cmp != trim[5]) trim[4] <= 1'b0; trim[3] <= 1'b1; end
                5'd9:  begin if (cmp != trim[5]) trim[3] <= 1'b0; trim[2] <= 1'b1; end
                5'd11: begin if (cmp != trim[5]) trim[2] <= 1'b0; trim[1] <= 1'b1; end
                5'd13: begin if (cmp != trim[5]) trim[1] <= 1'b0; trim[0] <= 1'b1; end
                5'd15: begin if (cmp != trim[5]) trim[0] <= 1'b0;                  end
                default: ;
            endcase
        end
    end

endmodule
