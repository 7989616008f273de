// ==============================================================================
// hebvco_sequencer_tb.sv    Self-checking testbench of the sequencer
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_sequencer_tb;

    localparam real PERIOD = 31.25;

    // EN is low from time 0 with no falling edge, as in the co-simulation.
    logic REF = 1'b0;
    logic EN  = 1'b0;
    logic ON, PRESET, READY;

    int  passed = 0;
    int  failed = 0;

    hebvco_sequencer dut (
        .REF    (REF),
        .EN     (EN),
        .ON     (ON),
        .PRESET (PRESET),
        .READY  (READY)
    );

    // ---------------------------------------------------------------------------
    // REF at 32 MHz
    // ---------------------------------------------------------------------------

    always #(PERIOD / 2) REF = ~REF;

    // ---------------------------------------------------------------------------
    // Edge bookkeeping
    // ---------------------------------------------------------------------------

    int  ref_edge;
    real en_time;
    int  on_edge, preset_edge, release_edge, ready_edge;
    real ready_time;
    int  gated_edges;

    always @(posedge EN) begin
        ref_edge     = 0;
        en_time      = $realtime;
        on_edge      = -1;
        preset_edge  = -1;
        release_edge = -1;
        ready_edge   = -1;
        ready_time   = -1.0;
    end

    always @(posedge REF)
        ref_edge++;

    always @(posedge ON)      on_edge      = ref_edge;
    always @(posedge PRESET)  preset_edge  = ref_edge;
    always @(negedge PRESET)  if (EN) release_edge = ref_edge;
    always @(posedge READY) begin
        ready_edge = ref_edge;
        ready_time = $realtime;
    end

    always @(posedge dut.gated_ref)
        if (!EN)
            gated_edges++;

    // ---------------------------------------------------------------------------
    // Outputs known after reset
    // ---------------------------------------------------------------------------

    logic checking_known = 1'b0;
    int   unknown_count  = 0;

    // Reduction XOR instead of $isunknown, which Icarus gets wrong on a
    // concatenation.
    always @(REF or EN or ON or PRESET or READY)
        if (checking_known && (^{ON, PRESET, READY}) === 1'bx)
            unknown_count++;

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    task automatic power_down(input int cycles);
        EN = 1'b0;
        #0.01;
        check(!ON && !PRESET && !READY, "outputs low at once after EN falls");
        repeat (cycles) @(posedge REF);
    endtask

    // EN rises offset ns after a REF rising edge; the schedule is then
    // checked edge by edge up to edge 50.
    task automatic wake(input real offset, input string label);
        real cycles;

        @(posedge REF);
        #(offset);
        EN = 1'b1;
        wait (ref_edge == 50);
        #1;

        cycles = (ready_time - en_time) / PERIOD;
        $display("      %s: ON edge %0d, PRESET edges %0d to %0d, READY edge %0d, %0.3f periods",
                 label, on_edge, preset_edge, release_edge, ready_edge, cycles);
        check(on_edge == 2,               {label, ": ON on edge 2"});
        check(preset_edge == 2,           {label, ": PRESET on edge 2"});
        check(release_edge == 10,         {label, ": PRESET released on edge 10"});
        check(ready_edge == 48,           {label, ": READY on edge 48"});
        check(cycles >= 47.0 && cycles <= 48.1, {label, ": READY within 47 to 48.1 periods"});
        check(ON && !PRESET && READY,     {label, ": ON and READY held"});
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        checking_known = 1'b1;
        gated_edges    = 0;
        repeat (4) @(posedge REF);
        check(gated_edges == 0, "no gated REF edge in power-down");

        wake(20.0, "EN with REF low");
        power_down(4);

        wake(5.0, "EN with REF high");
        power_down(4);

        wake(30.75, "EN 0.5 ns before a REF edge");
        power_down(4);

        wake(0.5, "EN 0.5 ns after a REF edge");

        // Runt EN pulse, after READY and in the preset
        @(negedge REF);
        EN = 1'b0;
        #0.3;
        EN = 1'b1;
        #0.01;
        check(!ON && !READY, "runt pulse: ON and READY dropped");
        wait (ref_edge == 50);
        #1;
        check(preset_edge == 2 && release_edge == 10 && ready_edge == 48,
              "runt pulse after READY: whole schedule restarted");

        power_down(2);
        @(posedge REF);
        #5 EN = 1'b1;
        wait (ref_edge == 5);
        #1 EN = 1'b0;
        #0.3 EN = 1'b1;
        wait (ref_edge == 50);
        #1;
        check(preset_edge == 2 && release_edge == 10 && ready_edge == 48,
              "runt pulse in the preset: whole schedule restarted");

        gated_edges = 0;
        power_down(8);
        check(gated_edges == 0, "no gated REF edge after power-down");
        check(unknown_count == 0, "outputs never X or Z after reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
