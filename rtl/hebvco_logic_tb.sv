// ==============================================================================
// hebvco_logic_tb.sv    Self-checking bench of the sequencer around the model
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_logic_tb;

    localparam real PERIOD              = 31.25;
    localparam real SETTLED_START       = 2000.0;
    localparam real SETTLED_STOP        = 2200.0;
    localparam int  TRACE_POINTS        = 2201;
    localparam real SWING_TOLERANCE     = 0.10;
    localparam real FREQUENCY_TOLERANCE = 1e-3;
    localparam real AT_ONCE             = 0.01;
    localparam real COMPARE_DELAY       = 0.005;
    localparam real GLITCH              = 0.5;
    localparam real REF_STOP            = 500.0;
    localparam real EN_LOW              = 600.0;
    localparam real BODY_DISCHARGED     = 0.05;
    localparam real TIME_LIMIT          = 40000.0;

    // EN is low from time 0 with no falling edge, as in the co-simulation.
    logic       REF = 1'b0;
    logic       EN  = 1'b0;
    logic [2:0] band;
    real        vtune, temperature;
    logic       ON, PRESET, READY;
    real        BODY, SWING, FREQUENCY, VDIFF;

    int code;
    int failures = 0;
    int checks   = 0;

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
    // REF at 32 MHz, stoppable
    // ---------------------------------------------------------------------------
    // The edge counts advance before REF rises, so every reaction of the
    // sequencer to an edge already sees the new count.

    bit ref_running = 1'b1;
    int en_edges    = 0;
    int wake_edges  = 0;

    initial
        forever begin
            #(PERIOD / 2);
            if (ref_running) begin
                if (!REF) begin
                    en_edges++;
                    wake_edges++;
                end
                REF = ~REF;
            end
        end

    // ---------------------------------------------------------------------------
    // Schedule references
    // ---------------------------------------------------------------------------
    // The restart reference counts REF edges from the last rise of EN, the
    // untouched one from the rise that began the wake-up. They differ only
    // after a glitch on EN, which may do either.

    function automatic logic [2:0] schedule(input int edges);
        schedule = {edges >= 2, edges >= 2 && edges < 10, edges >= 48};
    endfunction

    logic [2:0] outputs;
    logic [2:0] restart_expected;
    logic [2:0] untouched_expected;

    assign outputs            = {ON, PRESET, READY};
    assign restart_expected   = EN ? schedule(en_edges) : 3'b000;
    assign untouched_expected = EN ? schedule(wake_edges) : 3'b000;

    // ---------------------------------------------------------------------------
    // Output monitor
    // ---------------------------------------------------------------------------
    // Each change of the outputs or the references is compared 5 ps later,
    // after every zero-delay update of that time step has settled. An output
    // pulse shorter than that is not seen.

    int  compare_requests = 0;
    int  compare_tick     = 0;
    int  restart_mismatches, untouched_mismatches;
    real restart_first, untouched_first;

    always @(outputs or restart_expected or untouched_expected) begin
        compare_requests++;
        compare_tick <= #(COMPARE_DELAY) compare_requests;
    end

    always @(compare_tick) begin
        if (outputs !== restart_expected) begin
            if (restart_mismatches == 0)
                restart_first = $realtime;
            restart_mismatches++;
        end
        if (outputs !== untouched_expected) begin
            if (untouched_mismatches == 0)
                untouched_first = $realtime;
            untouched_mismatches++;
        end
    end

    int output_changes = 0;

    always @(outputs)
        output_changes++;

    // ---------------------------------------------------------------------------
    // READY and the carrier
    // ---------------------------------------------------------------------------

    real en_time;
    real ready_time;
    int  ready_edge;
    real ready_swing;
    real ready_frequency;

    always @(posedge READY) begin
        ready_time      = $realtime;
        ready_edge      = en_edges;
        ready_swing     = SWING;
        ready_frequency = FREQUENCY;
    end

    real swing_trace[TRACE_POINTS];
    real frequency_trace[TRACE_POINTS];

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic check(input bit condition, input string name);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, name);
        end
    endtask

    task automatic begin_scenario();
        restart_mismatches   = 0;
        untouched_mismatches = 0;
    endtask

    task automatic end_scenario(input string label);
        check(restart_mismatches == 0 || untouched_mismatches == 0,
              $sformatf("%s: outputs follow the schedule (first departures at %0.3f ns from the restart, %0.3f ns from the untouched schedule)",
                        label, restart_mismatches ? restart_first : -1.0,
                        untouched_mismatches ? untouched_first : -1.0));
    endtask

    // ---------------------------------------------------------------------------
    // Stimulus steps
    // ---------------------------------------------------------------------------

    task automatic wait_edge(input int edge_count);
        while (en_edges < edge_count)
            @(posedge REF);
    endtask

    task automatic raise_en();
        en_edges = 0;
        EN       = 1'b1;
    endtask

    // EN rises offset ns after a REF rising edge.
    task automatic wake(input real offset);
        @(posedge REF);
        #(offset);
        wake_edges = 0;
        ready_edge = -1;
        ready_time = -1.0;
        en_time    = $realtime;
        raise_en();
    endtask

    task automatic power_down(input real duration, input string label);
        EN = 1'b0;
        #(AT_ONCE);
        check(!ON && !PRESET && !READY, {label, ": ON, PRESET and READY fall with EN at once"});
        #(duration - AT_ONCE);
    endtask

    task automatic check_ready(input string label);
        real periods;
        periods = (ready_time - en_time) / PERIOD;
        $display("      %s: READY on edge %0d, %0.3f periods", label, ready_edge, periods);
        check(ready_edge == 48, $sformatf("%s: READY on REF edge 48 (edge %0d)", label, ready_edge));
        check(ready_time > en_time && periods >= 47.0 && periods <= 48.1,
              $sformatf("%s: READY within 47 to 48.1 periods (%0.3f)", label, periods));
    endtask

    function automatic real error(input real value, input real settled);
        error = value / settled - 1.0;
        if (error < 0.0)
            error = -error;
    endfunction

    // A wake-up from rest held to 2.2 us, with the carrier traced every ns
    task automatic settled_wake(input real offset, input string label);
        real settled_swing, settled_frequency;
        real worst_swing, worst_frequency;
        int  settled_points;

        begin_scenario();
        wake(offset);
        for (int k = 0; k < TRACE_POINTS; k++) begin
            swing_trace[k]     = SWING;
            frequency_trace[k] = FREQUENCY;
            #1.0;
        end
        end_scenario(label);
        check_ready(label);

        settled_swing     = 0.0;
        settled_frequency = 0.0;
        settled_points    = 0;
        for (int k = int'(SETTLED_START); k < TRACE_POINTS; k++) begin
            settled_swing     += swing_trace[k];
            settled_frequency += frequency_trace[k];
            settled_points++;
        end
        settled_swing     /= settled_points;
        settled_frequency /= settled_points;

        worst_swing     = error(ready_swing, settled_swing);
        worst_frequency = error(ready_frequency, settled_frequency);
        for (int k = $ceil(ready_time - en_time); k <= int'(SETTLED_START); k++) begin
            if (error(swing_trace[k], settled_swing) > worst_swing)
                worst_swing = error(swing_trace[k], settled_swing);
            if (error(frequency_trace[k], settled_frequency) > worst_frequency)
                worst_frequency = error(frequency_trace[k], settled_frequency);
        end

        $display("      %s: settled %0.4f V p-p, %0.6f GHz; at READY %0.3f %% and %0.1f ppm; worst to 2.0 us %0.3f %% and %0.1f ppm",
                 label, settled_swing, settled_frequency * 1e-9,
                 error(ready_swing, settled_swing) * 100, error(ready_frequency, settled_frequency) * 1e6,
                 worst_swing * 100, worst_frequency * 1e6);
        check(settled_swing > 0.0 && error(ready_swing, settled_swing) <= SWING_TOLERANCE,
              {label, ": swing at READY within 10 % of settled"});
        check(settled_frequency > 0.0 && error(ready_frequency, settled_frequency) <= FREQUENCY_TOLERANCE,
              {label, ": frequency at READY within 0.1 % of settled"});
        check(worst_swing <= SWING_TOLERANCE, {label, ": swing within 10 % of settled from READY to 2.0 us"});
        check(worst_frequency <= FREQUENCY_TOLERANCE,
              {label, ": frequency within 0.1 % of settled from READY to 2.0 us"});
    endtask

    // A low pulse of GLITCH ns on EN offset ns after REF edge at_edge
    task automatic glitch(input int at_edge, input real offset, input string label);
        begin_scenario();
        wake(20.0);
        wait_edge(at_edge);
        #(offset);
        EN = 1'b0;
        #(AT_ONCE);
        check(!ON && !PRESET && !READY, {label, ": ON, PRESET and READY fall with EN at once"});
        #(GLITCH - AT_ONCE);
        raise_en();
        while (en_edges < 52 || wake_edges < 52)
            @(posedge REF);
        #1.0;
        end_scenario(label);
        check(ON && !PRESET && READY, {label, ": ON and READY high after the schedule"});
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        real body_at_fall, body_last;
        bit  body_rose;
        int  changes_before;

        #1.0;

        // READY and the carrier, EN in each REF phase
        settled_wake(20.0, "EN with REF low");
        power_down(1000.0, "power-down after READY");
        settled_wake(5.0, "EN with REF high");
        power_down(1000.0, "power-down after READY");

        // EN glitches before and after READY
        glitch(5, 20.0, "glitch in the preset, REF low");
        power_down(200.0, "power-down after a glitch");
        glitch(20, 5.0, "glitch after the preset, REF high");
        power_down(200.0, "power-down after a glitch");
        glitch(50, 20.0, "glitch after READY, REF low");
        power_down(200.0, "power-down after a glitch");
        glitch(50, 5.0, "glitch after READY, REF high");
        power_down(200.0, "power-down after a glitch");

        // EN falls in the preset and rises again
        begin_scenario();
        wake(20.0);
        wait_edge(6);
        #10.0;
        body_at_fall = BODY;
        EN = 1'b0;
        #(AT_ONCE);
        check(!ON && !PRESET, "EN falls in the preset: ON and PRESET fall at once");
        body_rose = 1'b0;
        body_last = BODY;
        repeat (int'(EN_LOW)) begin
            #1.0;
            if (BODY > body_last)
                body_rose = 1'b1;
            body_last = BODY;
        end
        $display("      EN falls in the preset: BODY %0.4f V at the fall, %0.4f V after %0.0f ns",
                 body_at_fall, BODY, EN_LOW);
        check(body_at_fall > 2 * BODY_DISCHARGED, "EN falls in the preset: BODY preset before the fall");
        check(!body_rose, "EN falls in the preset: BODY never rises while EN is low");
        check(BODY < BODY_DISCHARGED, "EN falls in the preset: BODY discharged below 50 mV");
        end_scenario("EN falls in the preset");

        begin_scenario();
        wake(20.0);
        wait_edge(52);
        #1.0;
        end_scenario("wake-up after EN fell in the preset");
        check_ready("wake-up after EN fell in the preset");
        power_down(200.0, "power-down after the wake-up");

        // REF stops while EN is high, low in the preset and high after it
        begin_scenario();
        wake(20.0);
        wait_edge(6);
        @(negedge REF);
        ref_running    = 1'b0;
        changes_before = output_changes;
        #(REF_STOP);
        check(output_changes == changes_before && ON === 1'b1 && PRESET === 1'b1 && READY === 1'b0,
              "REF stopped low in the preset: ON and PRESET held, READY low");
        ref_running = 1'b1;
        wait_edge(30);
        ref_running    = 1'b0;
        changes_before = output_changes;
        #(REF_STOP);
        check(output_changes == changes_before && ON === 1'b1 && PRESET === 1'b0 && READY === 1'b0,
              "REF stopped high after the preset: ON held, PRESET and READY low");
        ref_running = 1'b1;
        wait_edge(52);
        #1.0;
        end_scenario("REF stopped twice");
        $display("      REF stopped twice: READY on edge %0d", ready_edge);
        check(ready_edge == 48, $sformatf("REF stopped twice: READY on REF edge 48 (edge %0d)", ready_edge));
        power_down(200.0, "power-down after REF stopped");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
