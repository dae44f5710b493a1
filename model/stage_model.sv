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
    parameter real LEVEL_HALF = 0.5,

    // Static transfer beyond the straight line
    parameter real OFFSET_FIRST = OFFSET,
    parameter real OFFSET_LATER = OFFSET,
    parameter real DAC_OFFSET_FIRST = 0.0,
    parameter real DAC_OFFSET_LATER = 0.0,
    parameter real BOW2_FIRST = 0.0,
    parameter real BOW3_FIRST = 0.0,
    parameter real BOW2_LATER = 0.0,
    parameter real BOW3_LATER = 0.0,

    // Share of the output step left when CH stops tracking
    parameter real SETTLING = 0.0,

    // Change of C1/C2 - 1 from capacitor mismatch
    parameter real CAP_MISMATCH = 0.0,

    // Thresholds of the first digit, decided on VIN through the input selectors
    parameter real THRESHOLD_HIGH_FIRST = THRESHOLD_HIGH,
    parameter real THRESHOLD_LOW_FIRST = THRESHOLD_LOW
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
    int digit;
    int seed = SEED;
    logic first_cycle;

    // NOISE_RMS is referred to the input of each cycle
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

    // Residue of one cycle from its input x, its digit d and the output that it starts from
    // The first cycle starts from the reset output, a later one from the residue held before it.
    function automatic real residue(input real x, input int d, input bit first, input real start);
        real gain, dac, offset, dac_offset, bow2, bow3, shift, settled;
        if (first) begin
            gain = GAIN_IN_FIRST;
            dac = GAIN_DAC_FIRST;
            offset = OFFSET_FIRST;
            dac_offset = DAC_OFFSET_FIRST;
            bow2 = BOW2_FIRST;
            bow3 = BOW3_FIRST;
        end else begin
            gain = GAIN_IN_LATER;
            dac = GAIN_DAC_LATER;
            offset = OFFSET_LATER;
            dac_offset = DAC_OFFSET_LATER;
            bow2 = BOW2_LATER;
            bow3 = BOW3_LATER;
        end

        // Move both gains by (1 - efg) em, as a change of C1/C2 does
        shift = (gain - dac) * CAP_MISMATCH;

        settled = (gain + shift) * x + bow2 * x * x + bow3 * x * x * x
                  - (dac + shift) * d + offset + dac_offset * d * d;
        return settled + SETTLING * (start - settled);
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
            held = calmode ? level() : vin;
            first_cycle = 1'b1;
        end else if (run) begin
            digit = first0 ? 0 : int'(dh) + int'(dl) - 1;
            held = residue(held + noise(), digit, first_cycle, first_cycle ? 0.0 : held);
            first_cycle = 1'b0;
        end

        // Decide the next digit on the held voltage
        // Nonblocking, because the logic captures the previous decision on this same edge.
        dh <= held > (first_cycle ? THRESHOLD_HIGH_FIRST : THRESHOLD_HIGH);
        dl <= held > (first_cycle ? THRESHOLD_LOW_FIRST : THRESHOLD_LOW);
    end

endmodule
