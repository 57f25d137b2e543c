// sa_latch_model: behavioural StrongARM latch with its SR latch, for the Icarus benches around
// pegged_ota_model (tb/sar_tb.sv, model/yield_tb.sv). Not synthesisable.
//
// Equation: at each rise of lclk,  q = (vod + voff + VN_RMS * n) > 0,  n a unit normal draw
// from this instance's own seed; q holds until the next rise (the NOR latch after the
// StrongARM stage holds it while the stage resets).
//
// Offset and noise are referred to the amplifier's differential output, where the latch reads it:
//   voff    (input) the latch's input offset, V: one mismatch draw of sa_latch (`make yield`
//           takes their spread from the latch's own mismatch runs)
//   VN_RMS  the decision's noise, V rms at the amplifier's output: an estimate from .noise
//           (ngspice's devices are silent in transient); `make yield` puts in it the latch's
//           own input pair and the amplifier's input noise integrated over the decision, the
//           larger part (sweeps/yield.py)
//   SEED    the noise draw's seed (fixed; each bench sets its own)
//   TD_NS   decision delay from lclk's rise to q

`timescale 1ns / 1ps

module sa_latch_model #(
    parameter real    VN_RMS = 0.0,
    parameter integer SEED   = 1,
    parameter real    TD_NS  = 1.0
) (
    input  real  vod,    // V(outp) - V(outn)
    input  real  voff,   // the latch's offset, V
    input  logic lclk,   // latch clock: fires on the rise
    output logic q       // 1 when outp > outn (less the latch's offset and noise)
);

    integer seed = SEED;
    real    v;

    initial q = 1'b0;

    always @(posedge lclk) begin
        v = vod + voff;
        if (VN_RMS > 0.0)
            v = v + VN_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
        q <= #(TD_NS) (v > 0.0);
    end

endmodule
