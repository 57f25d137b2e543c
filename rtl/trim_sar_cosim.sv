// trim_sar_cosim: trim_sar with one input vector and one output vector, for
// ngspice's d_cosim with Icarus Verilog (simulation="ivlng").
//
// Build (from the project root):
//   iverilog -g2012 -o build/rtl/trim_sar_cosim.vvp rtl/trim_sar_cosim.sv rtl/trim_sar.sv
// ngspice model and instance (the .vvp path is the simulation's argument):
//   .model sar_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/trim_sar_cosim.vvp"]
//   asar [clk pg cmp] [t5 t4 t3 t2 t1 t0 done cal eq lclk] sar_cosim
//
// Node order: the ngspice shim (ivlng) numbers each bracket from the most
// significant bit of the vector, so the FIRST node listed maps to the MOST
// significant bit: [clk pg cmp] drive in[2] in[1] in[0], and
// [t5 t4 t3 t2 t1 t0 done cal eq lclk] take out[9] .. out[0]. Checked with a
// probe deck that returned each input bit on a known output bit.
//
// Co-simulation notes: the shim sets every input to 0 before the first
// ngspice event; an unknown (x) output reaches ngspice as UNKNOWN, which a
// dac_bridge drives to its out_undef level (0.5 V unless set). trim is x
// from time 0 until the first synchronised pg rise (see trim_sar).
// d_cosim adds its own output delay (model parameter delay, 1 ns default).

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [2:0] in,   // {clk, pg, cmp}
    output logic [9:0] out   // {trim[5:0], done, cal, eq, lclk}
);

    trim_sar u_sar (
        .clk  (in[2]),
        .pg   (in[1]),
        .cmp  (in[0]),
        .trim (out[9:4]),
        .done (out[3]),
        .cal  (out[2]),
        .eq   (out[1]),
        .lclk (out[0])
    );

endmodule
