// pegged_ota_model: real-number model of PeggedOffsetOTA's amplifier with its trim input.
//
// What it stands for: ota_core with its compensation, the trim DAC and cal_switch, seen from
// the differential input pins (inp - inn) to the differential outputs (outp - outn). Not
// synthesisable; for Icarus (iverilog -g2012) benches: the settling comparison of the `model`
// bench, the logic bench tb/sar_tb.sv and the calibration yield (`make yield`).
//
// Equations (vid = V(inp) - V(inn), vod = V(outp) - V(outn), all differential, volts):
//
//   code   = t5 ? +mag : -mag                          mag = trim[4:0], sign line R1
//   Vtrim  = code * (code > 0 ? LSB_P : LSB_N)         a positive code raises Vos
//   Vhalf  = cal ? (t5 ? -HALF * LSB_N : +HALF * LSB_P) : 0
//                                                      the half-unit cell sinks from the side
//                                                      opposite the units while cal
//   Vos    = vos + Vtrim + Vhalf                       vos: the raw offset at code 0
//   ve     = (cal ? 0 : vid) - Vos                     cal shorts the gates to vcm
//
//   dv1/dt = SR tanh((wgbw ve - p1 v1) / SR)          dominant pole; the pair's current
//                                                      saturates smoothly at the slew limit
//   dvo/dt = p2 (v1 - vo)                              non-dominant pole
//   vod    = vo, with v1 and vo held within [VOD_MIN, VOD_MAX]   output swing
//   eq high: v1 = vo = 0                               equalisers short the stages
//
// so that, small-signal, A(s) = A0 / ((1 + s/p1) (1 + s/p2)), with
//   wgbw = 2 pi GBW_HZ                                 gain-bandwidth product
//   p1   = wgbw / A0                                   dominant pole
//   p2   = 2 pi FP2_HZ                                 non-dominant pole
// and the model's unity-gain frequency near GBW_HZ / sqrt(1 + (GBW_HZ / FP2_HZ)^2).
// tanh is the pair's own large-signal law in weak inversion and near it in moderate
// inversion: its slope at zero is wgbw, its limit SR.

// Integration: fixed step DT_NS. v1 by Euler (p1 * DT is 1e-4 or less), vo by the exact
// exponential of its pole for v1 held over the step (stable at any step). DT_NS = 0.01 for
// settling; 1 ns is enough for the calibration's open-loop ramps (`make yield`).
//
// Where each parameter comes from: the `model` bench (model/model_bench.py) simulates the
// blocks at the run's corner through the sign-off netlist and passes them as overrides:
//   A0, GBW_HZ, FP2_HZ  the ac run, loads as in the `ac` bench, the core's own transfer
//                       V(outp-outn)/V(gp-gn): gain at 1 Hz; f |A(f)| at a third of its
//                       unity-gain frequency, where the specified feedback crosses over (above
//                       that Rz's zero lifts |A|, so the unity crossing itself overstates the
//                       gain-bandwidth by about 10%); the -135 deg point
//   CIN_F               the ac run: the capacitance per input behind the 1 kOhm source at that
//                       same frequency, from V(gp-gn) over the source; the feedback benches use
//                       it, the model itself draws no input current
//   SR_VPUS, VOD_MAX, VOD_MIN   the slew run (model/slew.sp, the ac circuit overdriven open
//                       loop): the slower mean slope over 20-80% of a rail-to-rail swing, and
//                       the output's plateaus
//   vos, LSB_P, LSB_N   the trim run: offset at code 0, (Vos(+31) - Vos(0)) / 31,
//                       (Vos(0) - Vos(-31)) / 31
//   HALF                the DAC's half-unit cell in units (0.492-0.499 over the corners from
//                       the trim_dac schematic, spice/trim_dac.sp); 0.5 unless overridden
// The defaults below are round figures near tt, for benches that set nothing.

`timescale 1ns / 1ps

module pegged_ota_model #(
    parameter real A0      = 1400.0,   // differential DC gain, V/V
    parameter real GBW_HZ  = 40.0e6,   // gain-bandwidth product, Hz
    parameter real FP2_HZ  = 120.0e6,  // non-dominant pole, Hz
    parameter real SR_VPUS = 60.0,     // differential slew rate, V/us
    parameter real VOD_MAX = 1.0,      // differential output swing, upper limit, V
    parameter real VOD_MIN = -1.0,     // differential output swing, lower limit, V
    parameter real LSB_P   = 0.45e-3,  // offset shift per unit, positive codes, V
    parameter real LSB_N   = 0.45e-3,  // offset shift per unit, negative codes, V
    parameter real HALF    = 0.5,      // half-unit cell, in units
    parameter real CIN_F   = 0.5e-12,  // gate-side capacitance per input, F (benches read it)
    parameter real DT_NS   = 0.01      // integration step, ns
) (
    input  real        vid,   // V(inp) - V(inn)
    input  real        vos,   // raw input offset at code 0, V
    input  logic [5:0] trim,  // {t5 sign, t4..t0 magnitude}
    input  logic       cal,   // calibrating: gates shorted to vcm, half-unit cell on
    input  logic       eq,    // equalisers on
    output real        vod    // V(outp) - V(outn)
);

    localparam real PI   = 3.14159265358979;
    localparam real WGBW = 2.0 * PI * GBW_HZ;
    localparam real P1   = WGBW / A0;
    localparam real P2   = 2.0 * PI * FP2_HZ;
    localparam real SR   = SR_VPUS * 1.0e6;          // V/s
    localparam real DT   = DT_NS * 1.0e-9;           // s
    localparam real K2   = 1.0 - $exp(-P2 * DT);     // vo's exact step toward v1

    real v1, vo, ve, vos_total;
    integer code;

    function automatic real clamp(input real x, input real lo, input real hi);
        clamp = (x < lo) ? lo : ((x > hi) ? hi : x);
    endfunction

    // trim input: code x LSB, and the half-unit cell while cal
    always @* begin
        code = trim[5] ? $signed({1'b0, trim[4:0]}) : -$signed({1'b0, trim[4:0]});
        vos_total = vos + ((code > 0) ? code * LSB_P : code * LSB_N)
                  + (cal ? (trim[5] ? -HALF * LSB_N : HALF * LSB_P) : 0.0);
    end

    initial begin
        v1 = 0.0;
        vo = 0.0;
    end

    // one integration step every DT_NS
    always #(DT_NS) begin
        if (eq === 1'b1) begin
            v1 = 0.0;
            vo = 0.0;
        end else begin
            ve  = ((cal === 1'b1) ? 0.0 : vid) - vos_total;
            v1  = clamp(v1 + SR * $tanh((WGBW * ve - P1 * v1) / SR) * DT, VOD_MIN, VOD_MAX);
            vo  = clamp(vo + (v1 - vo) * K2, VOD_MIN, VOD_MAX);
        end
    end

    assign vod = vo;

endmodule
