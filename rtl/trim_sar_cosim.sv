// trim_sar_cosim: trim_sar with one input vector and one output vector, for
// ngspice's d_cosim with Icarus Verilog (simulation="ivlng").
//
// Build (from the project root):
//   iverilog -g2012 -o build/rtl/trim_sar_cosim.vvp rtl/trim_sar_cosim.sv rtl/trim_sar.sv
// ngspice model and instance (the .vvp path is the simulation's argument):
//   .model sar_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/trim_sar_cosim.vvp"]
//   asar [clk pg cmp bgen bgwin] [t5 t4 t3 t2 t1 t0 done cal eq lclk bgbusy] sar_cosim
//
// Node order: the ngspice shim (ivlng) numbers each bracket from the most
// significant bit of the vector, so the FIRST node listed maps to the MOST
// significant bit: [clk pg cmp bgen bgwin] drive in[4] .. in[0], and
// [t5 t4 t3 t2 t1 t0 done cal eq lclk bgbusy] take out[10] .. out[0]. The rule
// was checked at stage 3 with a probe deck that returned each input bit on a
// known output bit (three inputs then); the two background inputs and bgbusy
// are exercised by benches/converter.sp, whose windows start on bgwin with bgen
// high and are read on bgbusy.
//
// Co-simulation notes: the shim sets every input to 0 before the first
// ngspice event; an unknown (x) output reaches ngspice as UNKNOWN, which a
// dac_bridge drives to its out_undef level (0.5 V unless set). trim is x
// from time 0 until the first synchronised pg rise (see trim_sar).
// d_cosim adds its own output delay (model parameter delay, 1 ns default).

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [4:0]  in,   // {clk, pg, cmp, bgen, bgwin}
    output logic [10:0] out   // {trim[5:0], done, cal, eq, lclk, bgbusy}
);

    trim_sar u_sar (
        .clk    (in[4]),
        .pg     (in[3]),
        .cmp    (in[2]),
        .bgen   (in[1]),
        .bgwin  (in[0]),
        .trim   (out[10:5]),
        .done   (out[4]),
        .cal    (out[3]),
        .eq     (out[2]),
        .lclk   (out[1]),
        .bgbusy (out[0])
    );

endmodule
