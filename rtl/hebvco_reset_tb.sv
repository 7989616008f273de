// ==============================================================================
// hebvco_reset_tb.sv    Unknown outputs of the model after reset
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_reset_tb;

    localparam real PERIOD     = 31.25;
    localparam real FIRST_REF  = 20.0;
    localparam real SAMPLE     = 0.1;
    localparam int  OUTPUTS    = 7;
    localparam int  PHASES     = 5;
    localparam real TIME_LIMIT = 5000.0;

    // EN is low from time 0 with no falling edge, as in the co-simulation.
    logic       REF = 1'b0;
    logic       EN  = 1'b0;
    logic [2:0] band;
    real        vtune, temperature;
    logic       ON, PRESET, READY;
    real        BODY, SWING, FREQUENCY, VDIFF;

    int code;

    // A 20 ps model step is fine enough for the envelope and the body, which
    // are all that the logic checks read, and halves the run.
    hebvco_model #(.STEP_NS(0.02)) dut (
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
            || !$value$plusargs("temperature=%f", temperature)) begin
            $display("error: +code, +vtune and +temperature are all needed");
            $finish(0);
        end
        band = code[2:0];
    end

    initial begin
        #(TIME_LIMIT);
        $display("error: the bench did not finish within %0.0f ns", TIME_LIMIT);
        $finish(0);
    end

    // ---------------------------------------------------------------------------
    // REF at 32 MHz from FIRST_REF
    // ---------------------------------------------------------------------------

    initial begin
        #(FIRST_REF);
        forever begin
            REF = 1'b1;
            #(PERIOD / 2);
            REF = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ---------------------------------------------------------------------------
    // Unknown outputs
    // ---------------------------------------------------------------------------
    // A real output is unknown when it is not a number or infinite, and
    // FREQUENCY is also unknown when it is unset (zero or below) while ON is
    // high. Each output is counted once in each phase.

    string output_names[OUTPUTS] = '{"ON", "PRESET", "READY", "BODY", "SWING", "FREQUENCY", "VDIFF"};
    string phase_names[PHASES]   = '{"at time 0", "EN low before the first REF edge",
                                     "EN low with REF running", "wake-up with REF running",
                                     "after EN falls in the wake-up"};

    bit unknown[PHASES][OUTPUTS];
    int unknown_outputs = 0;

    function automatic bit bad_logic(input logic value);
        bad_logic = (value !== 1'b0 && value !== 1'b1);
    endfunction

    function automatic bit bad_real(input real value);
        bad_real = (value != value) || value > 1e300 || value < -1e300;
    endfunction

    task automatic sample(input int phase);
        bit [OUTPUTS-1:0] bad;
        bad[0] = bad_logic(ON);
        bad[1] = bad_logic(PRESET);
        bad[2] = bad_logic(READY);
        bad[3] = bad_real(BODY);
        bad[4] = bad_real(SWING);
        bad[5] = bad_real(FREQUENCY) || (ON === 1'b1 && !(FREQUENCY > 0.0));
        bad[6] = bad_real(VDIFF);
        for (int k = 0; k < OUTPUTS; k++)
            if (bad[k] && !unknown[phase][k]) begin
                unknown[phase][k] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN at %0.3f ns: %s %s", $realtime, output_names[k], phase_names[phase]);
            end
    endtask

    // Samples lie 1 ps off the 5 ps grid of REF, EN and the model's steps,
    // so no sample races them.
    task automatic sample_for(input int phase, input real duration);
        real stop;
        stop = $realtime + duration;
        while ($realtime < stop) begin
            sample(phase);
            #(SAMPLE);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        #0.001;
        sample(0);

        sample_for(1, FIRST_REF - 0.002);
        sample_for(2, 10 * PERIOD);

        // EN rises with REF low and falls between REF edges 19 and 20
        @(posedge REF);
        #20.0;
        EN = 1'b1;
        #0.001;
        sample_for(3, 19 * PERIOD + 5.0 - 0.002);
        #0.001;
        EN = 1'b0;
        #0.001;
        sample_for(4, 10 * PERIOD);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
