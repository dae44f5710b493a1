// Cyclic stage real-number model
`timescale 1ns/1ps

module stage_model #(
    parameter real GAIN_IN_FIRST = 2.0,
    parameter real GAIN_DAC_FIRST = 1.0,
    parameter real GAIN_IN_LATER = 2.0,
    parameter real GAIN_DAC_LATER = 1.0,
    parameter real OFFSET = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter int SEED = 1,
    parameter real THRESHOLD_HIGH = 0.25,
    parameter real THRESHOLD_LOW = -0.25,
    parameter real LEVEL_POS = 0.25,
    parameter real LEVEL_NEG = -0.25,
    parameter real LEVEL_ZERO = 0.0,
    parameter real LEVEL_HALF = 0.5
) (
    input logic lclk,
    input real vin,
    input logic run,
    input logic first0,
    input logic samp0,
    input logic calmode,
    input logic selp,
    input logic seln,
    input logic selz,
    input logic selh,
    output logic dh,
    output logic dl
);

    // Voltages in units of Vref, differential
    real held;
    real sampled;
    int digit;
    int seed = SEED;
    logic first_cycle;

    function automatic real noise();
        return NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real level();
        if (selp) return LEVEL_POS;
        if (seln) return LEVEL_NEG;
        if (selz) return LEVEL_ZERO;
        if (selh) return LEVEL_HALF;
        return 0.0;
    endfunction

    initial begin
        held = 0.0;
        dh = 1'b0;
        dl = 1'b1;
        first_cycle = 1'b0;
    end

    // Act on the falling clock edge, once the sequencer has set up the coming clock
    always @(negedge lclk) begin
        if (samp0) begin
            sampled = calmode ? level() : vin;
            held = sampled + noise();
            first_cycle = 1'b1;
        end else if (run) begin
            digit = first0 ? 0 : int'(dh) + int'(dl) - 1;
            if (first_cycle)
                held = GAIN_IN_FIRST * held - GAIN_DAC_FIRST * digit + OFFSET + noise();
            else
                held = GAIN_IN_LATER * held - GAIN_DAC_LATER * digit + OFFSET + noise();
            first_cycle = 1'b0;
        end

        // Decide the next digit on the held voltage
        dh = held > THRESHOLD_HIGH;
        dl = held > THRESHOLD_LOW;
    end

endmodule
