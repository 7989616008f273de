// ==============================================================================
// hebvco_model_band_tb.sv    Model's settled frequency over codes and VTUNE
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_model_band_tb;

    localparam int POINTS = 17;

    logic       REF = 1'b0;
    logic       EN  = 1'b0;
    logic [2:0] band = 3'd0;
    real        vtune = 0.0;
    real        temperature, vdd;
    logic       ON, PRESET, READY;
    real        BODY, SWING, FREQUENCY, VDIFF;

    int  code, point;
    real setting;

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

    // VTUNE runs from 0.1 V to VDD - 0.1 V, the tuning range of the band plan.
    initial begin
        if (!$value$plusargs("temperature=%f", temperature) || !$value$plusargs("vdd=%f", vdd)) begin
            $display("error: +temperature and +vdd are both needed");
            $finish(1);
        end
        for (code = 0; code < 8; code++)
            for (point = 0; point < POINTS; point++) begin
                setting = 0.1 + point * (vdd - 0.2) / (POINTS - 1);
                $display("setting code %0d vtune %.6f frequency %.6e swing %.6e", code, setting,
                         dut.settled_frequency(code, setting, temperature),
                         dut.settled_swing(code, setting));
            end
        $finish;
    end

endmodule
