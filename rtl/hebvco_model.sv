// ==============================================================================
// hebvco_model.sv    Real-number model of the hebvco macro
// ==============================================================================

`timescale 1ns / 1ps

module hebvco_model #(
    parameter real STEP_NS = 0.01
) (
    input  logic       REF,
    input  logic       EN,
    input  logic [2:0] BAND,
    input  real        VTUNE,
    input  real        TEMPERATURE,
    output logic       ON,
    output logic       PRESET,
    output logic       READY,
    output real        BODY,
    output real        SWING,
    output real        FREQUENCY,
    output real        VDIFF
);

    // Scalars and the functions vtune_fit, tank_capacitance_fit and
    // tank_resistance_fit, written for one corner by the model bench's fit.
    `include "hebvco_model_params.svh"

    localparam real PI        = 3.14159265358979;
    localparam real STEP      = STEP_NS * 1e-9;
    localparam int  SETTINGS  = 8;

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    hebvco_sequencer sequencer (
        .REF    (REF),
        .EN     (EN),
        .ON     (ON),
        .PRESET (PRESET),
        .READY  (READY)
    );

    // ---------------------------------------------------------------------------
    // Tank
    // ---------------------------------------------------------------------------
    // The tank's capacitance and parallel resistance are tabulated at the fit
    // points of VTUNE for each band code, and interpolated linearly between
    // them. Capacitance is C = 1 / (L (2 pi f)^2) with the coil's inductance.

    function automatic int vtune_segment(input real vtune);
        int k;
        vtune_segment = 0;
        for (k = 0; k < VTUNE_POINTS - 1; k++)
            if (vtune > vtune_fit(k))
                vtune_segment = k;
    endfunction

    function automatic real interpolate(input real table_low, input real table_high,
                                        input real vtune, input int segment);
        real fraction;
        fraction = (vtune - vtune_fit(segment)) / (vtune_fit(segment + 1) - vtune_fit(segment));
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        interpolate = table_low + fraction * (table_high - table_low);
    endfunction

    function automatic real tank_capacitance(input int code, input real vtune);
        int segment;
        segment = vtune_segment(vtune);
        tank_capacitance = interpolate(tank_capacitance_fit(code * VTUNE_POINTS + segment),
                                       tank_capacitance_fit(code * VTUNE_POINTS + segment + 1),
                                       vtune, segment);
    endfunction

    function automatic real tank_resistance(input int code, input real vtune);
        int segment;
        segment = vtune_segment(vtune);
        tank_resistance = interpolate(tank_resistance_fit(code * VTUNE_POINTS + segment),
                                      tank_resistance_fit(code * VTUNE_POINTS + segment + 1),
                                      vtune, segment);
    endfunction

    // ---------------------------------------------------------------------------
    // Settled carrier at a setting
    // ---------------------------------------------------------------------------
    // Settled frequency: the tank with the core's own capacitance C_CORE, which
    // is fitted at the core run's setting, and a first-order temperature term.
    // Settled swing: a current-limited oscillator, so the swing scales with the
    // tank's Rp from the core run's setting.

    function automatic real settled_frequency(input int code, input real vtune, input real temperature);
        real capacitance;
        capacitance = tank_capacitance(code, vtune) + CORE_CAPACITANCE;
        settled_frequency = 1.0 / (2.0 * PI * $sqrt(COIL_INDUCTANCE * capacitance))
                          * (1.0 + FREQUENCY_TEMPCO * (temperature - FIT_TEMPERATURE));
    endfunction

    function automatic real settled_swing(input int code, input real vtune);
        settled_swing = SETTLED_SWING * tank_resistance(code, vtune) / FIT_RESISTANCE;
    endfunction

    // ---------------------------------------------------------------------------
    // Envelope, body and phase
    // ---------------------------------------------------------------------------
    // BODY is first order in each phase: discharged in power-down, towards the
    // preset level while PRESET is high, towards its settled level once the
    // detector holds it. The envelope follows the van der Pol equation
    // dA/dt = growth A (1 - (A / A_target)^2), started from the noise-equivalent
    // amplitude when ON rises; A_target moves with BODY. Frequency moves with
    // BODY about the settled point.

    real target_swing;
    real base_frequency;
    real phase;
    real body_target;
    real body_tau;
    real body_shift;
    logic running;

    initial begin
        BODY      = 0.0;
        SWING     = 0.0;
        FREQUENCY = 0.0;
        VDIFF     = 0.0;
        phase     = 0.0;
        running   = 1'b0;
    end

    always #(STEP_NS) begin
        target_swing   = settled_swing(int'(BAND), VTUNE);
        base_frequency = settled_frequency(int'(BAND), VTUNE, TEMPERATURE);

        if (!ON) begin
            body_target = 0.0;
            body_tau    = DISCHARGE_TAU;
        end else if (PRESET) begin
            body_target = PRESET_BODY;
            body_tau    = PRESET_TAU;
        end else begin
            body_target = SETTLED_BODY;
            body_tau    = LOOP_TAU;
        end
        BODY = BODY + (body_target - BODY) * STEP / body_tau;

        body_shift = BODY - SETTLED_BODY;
        target_swing = target_swing * (1.0 + SWING_BODY_SLOPE * body_shift);
        if (target_swing < 0.0)
            target_swing = 0.0;

        if (!ON) begin
            running = 1'b0;
            SWING   = SWING - SWING * STEP / RINGDOWN_TAU;
        end else begin
            if (!running) begin
                running = 1'b1;
                if (SWING < START_SWING)
                    SWING = START_SWING;
            end
            SWING = SWING + GROWTH_RATE * SWING
                            * (1.0 - (SWING / target_swing) * (SWING / target_swing)) * STEP;
        end

        FREQUENCY = base_frequency * (1.0 + FREQUENCY_BODY_SLOPE * body_shift);
        phase = phase + 2.0 * PI * FREQUENCY * STEP;
        if (phase > 2.0 * PI)
            phase = phase - 2.0 * PI;
        VDIFF = 0.5 * SWING * $sin(phase);
    end

endmodule
