// ==============================================================================
// hebvco_sequencer.sv    Wake-up sequencer clocked by REF
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_sequencer (
    input  logic REF,
    input  logic EN,
    output logic ON,
    output logic PRESET,
    output logic READY
);

    // ---------------------------------------------------------------------------
    // Schedule
    // ---------------------------------------------------------------------------
    // The counter advances from edge 3, so at edge N it still holds N - 3.

    localparam int unsigned RELEASE_COUNT = 10 - 3;
    localparam int unsigned READY_COUNT   = 48 - 3;

    logic       gated_ref;
    logic [1:0] synchroniser;
    logic       running;
    logic [5:0] count;
    logic       released;
    logic       ready_state;

    // ---------------------------------------------------------------------------
    // REF clock gate
    // ---------------------------------------------------------------------------
    // A latch transparent while REF is low holds the enable, so the first
    // gated edge is the first full REF rising edge after EN in either REF
    // phase. A plain AND would pass a runt edge when EN rises with REF high.

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 ref_gate (
        .CLK  (REF),
        .GATE (EN),
        .GCLK (gated_ref)
    );
`else
    logic gate_enable;

    always_latch
        if (!REF)
            gate_enable <= EN;

    assign gated_ref = REF & gate_enable;
`endif

    // ---------------------------------------------------------------------------
    // EN synchroniser
    // ---------------------------------------------------------------------------
    // Only these two flops take EN as their reset. Everything else is reset
    // from the synchroniser's output, so a runt EN pulse either restarts the
    // whole schedule or leaves it untouched.

    // EN reaches the resets through always_comb, which runs once at time 0.
    // The co-simulation sets EN low before time 0, and without that first
    // evaluation the reset would see no falling edge and the flops stay X.
    logic en_reset_n;

    always_comb
        en_reset_n = EN;

    always_ff @(posedge gated_ref or negedge en_reset_n)
        if (!en_reset_n)
            synchroniser <= 2'b00;
        else
            synchroniser <= {synchroniser[0], 1'b1};

    assign running = synchroniser[1];

    // ---------------------------------------------------------------------------
    // Edge counter and output states
    // ---------------------------------------------------------------------------

    always_ff @(posedge gated_ref or negedge running)
        if (!running) begin
            count       <= '0;
            released    <= 1'b0;
            ready_state <= 1'b0;
        end else begin
            if (!ready_state)
                count <= count + 6'd1;
            if (count == RELEASE_COUNT[5:0])
                released <= 1'b1;
            if (count == READY_COUNT[5:0])
                ready_state <= 1'b1;
        end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------
    // EN gates the outputs directly so that power-down does not wait for the
    // reset to ripple through the flops.

    assign ON     = EN & running;
    assign PRESET = EN & running & ~released;
    assign READY  = EN & ready_state;

endmodule
