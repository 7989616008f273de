// ==============================================================================
// hebvco_model_wake_tb.sv    Model wake-up record in the wake bench's format
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_model_wake_tb;

    // REF rises through mid-level at 5.1 ns + k 31.25 ns and EN at 50.1 ns,
    // as in the wake bench.
    localparam real PERIOD   = 31.25;
    localparam real REF_EDGE = 5.1;
    localparam real EN_EDGE  = 50.1;
    localparam real STOP     = 2260.0;
    localparam real SAMPLE   = 0.01;

    logic       REF = 1'b0;
    logic       EN  = 1'b0;
    logic [2:0] band;
    real        vtune, temperature, vddd;
    logic       ON, PRESET, READY;
    real        BODY, SWING, FREQUENCY, VDIFF;

    string  path;
    integer file;
    integer code;

    hebvco_model dut (
        .REF         (REF),
        .EN          (EN),
        .BAND        (band),
        .VTUNE       (vtune),
        .TEMPERATURE (temperature),
        .ON          (ON),
        .PRESET      (PRESET),
        .READY       (READY),
        .BODY        (BODY),
        .SWING       (SWING),
        .FREQUENCY   (FREQUENCY),
        .VDIFF       (VDIFF)
    );

    // ---------------------------------------------------------------------------
    // Setting
    // ---------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("code=%d", code) || !$value$plusargs("vtune=%f", vtune)
            || !$value$plusargs("temperature=%f", temperature) || !$value$plusargs("vddd=%f", vddd)
            || !$value$plusargs("out=%s", path)) begin
            $display("error: +code, +vtune, +temperature, +vddd and +out are all needed");
            $finish(1);
        end
        band = code[2:0];
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "time vdiff en ready body on preset");
    end

    // ---------------------------------------------------------------------------
    // REF and EN
    // ---------------------------------------------------------------------------

    initial begin
        #(REF_EDGE);
        forever begin
            REF = 1'b1;
            #(PERIOD / 2);
            REF = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #(EN_EDGE);
        EN = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Record
    // ---------------------------------------------------------------------------

    initial begin
        #(SAMPLE / 2);
        while ($realtime < STOP) begin
            $fdisplay(file, "%.6e %.6e %.3f %.3f %.6e %.3f %.3f", $realtime * 1e-9, VDIFF,
                      EN * vddd, READY * vddd, BODY, ON * vddd, PRESET * vddd);
            #(SAMPLE);
        end
        $fclose(file);
        $finish;
    end

endmodule
