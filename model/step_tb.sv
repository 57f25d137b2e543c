// step_tb: the `step` bench (benches/step.sp) on the real-number model, for the `model` bench.
//
// The same 0.4 V differential step in unity-gain capacitive feedback, differential quantities:
//   source vs: -0.2 V, to +0.2 V at 50 ns (1 ns edge), back at 450 ns; 1 kOhm per side
//   CI = 1 pF from each source resistor to its input, CF = 1 pF from each output to the
//   opposite input (outn -> inp), the model's CIN_F from each input to ground (the switch's
//   series gates and the core's gates, read from the ac run), 1 pF per output (in the model's
//   parameters, which were read with it).
//   Reset until 40 ns: the bench switches short outn to inp and outp to inn, so vid = -vod.
//   After it, the charge on the input nodes holds:
//     CI (vs1 - vid) + CF (-vod - vid) - CIN vid = Q0                       (1)
//     vid = (CI vs1 - CF vod - Q0) / (CI + CF + CIN)
//   and the source's own node vs1 follows vs through 1 kOhm into CI in series with CF + CIN:
//     dvs1/dt = (vs - vs1) / (RS CI (CF + CIN) / (CI + CF + CIN))            (2)
// Writes TABLE (a path, +table=FILE): "time vin vout" every 0.1 ns, the columns of step.dat, so
// that benches/measure.py reads both with the same settling code.
// Parameters: the model's, passed through (model/model_bench.py sets them with -P).

`timescale 1ns / 1ps

module step_tb;
    parameter real A0      = 1400.0;
    parameter real GBW_HZ   = 40.0e6;
    parameter real FP2_HZ  = 120.0e6;
    parameter real SR_VPUS = 60.0;
    parameter real VOD_MAX = 1.0;
    parameter real VOD_MIN = -1.0;
    parameter real VOS     = 0.0;
    parameter real CIN_F   = 0.5e-12;
    parameter real DT_NS   = 0.01;

    localparam real CI = 1.0e-12, CF = 1.0e-12, RS = 1.0e3;
    localparam real CT = CI + CF + CIN_F;
    localparam real TAU_S = RS * CI * (CF + CIN_F) / CT * 1.0e9;   // ns

    real vs, vs1, vid, vod, q0;
    logic rst;
    integer fd;
    string tfile;

    pegged_ota_model #(
        .A0(A0), .GBW_HZ(GBW_HZ), .FP2_HZ(FP2_HZ), .SR_VPUS(SR_VPUS),
        .VOD_MAX(VOD_MAX), .VOD_MIN(VOD_MIN), .CIN_F(CIN_F), .DT_NS(DT_NS)
    ) amp (
        .vid(vid), .vos(VOS), .trim(6'd0), .cal(1'b0), .eq(1'b0), .vod(vod)
    );

    // source and input network, one step of (1) and (2) every DT_NS
    initial begin
        vs = -0.2;
        vs1 = -0.2;
        vid = 0.0;
        rst = 1'b1;
        q0 = 0.0;
    end

    always #(DT_NS) begin
        if ($realtime < 50.0)       vs = -0.2;
        else if ($realtime < 51.0)  vs = -0.2 + 0.4 * ($realtime - 50.0);
        else if ($realtime < 450.0) vs = 0.2;
        else if ($realtime < 451.0) vs = 0.2 - 0.4 * ($realtime - 450.0);
        else                        vs = -0.2;
        vs1 = vs1 + (vs - vs1) * (1.0 - $exp(-DT_NS / TAU_S));
        if ($realtime < 40.0) begin
            vid = -vod;
        end else begin
            if (rst) begin
                q0  = CI * (vs1 - vid) + CF * (-vod - vid) - CIN_F * vid;
                rst = 1'b0;
            end
            vid = (CI * vs1 - CF * vod - q0) / CT;
        end
    end

    initial begin
        if (!$value$plusargs("table=%s", tfile)) begin
            $display("step_tb: no +table=FILE");
            $fatal(1);
        end
        fd = $fopen(tfile, "w");
        if (fd == 0) begin
            $display("step_tb: cannot write %s", tfile);
            $fatal(1);
        end
        $fdisplay(fd, "time vin vout");
        repeat (8500) begin
            #0.1;
            $fdisplay(fd, "%.6e %.9e %.9e", $realtime * 1.0e-9, vs, vod);
        end
        $fclose(fd);
        $finish;
    end
endmodule
