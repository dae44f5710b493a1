// Reset test
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 41.667;
    localparam int POWER_UP_CLOCKS = 4;
    localparam int CAL_HOLD_CLOCKS = 20;
    localparam int SAMPLED_CLOCKS = 600;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic cal = 1'b1;
    real vin = 0.3;
    logic run, first0, samp0, samp11, rst, calmode, selp, seln, selz, selh;
    logic dh, dl;
    logic [9:0] code;
    logic valid;
    logic cal_done;
    int unknown_outputs = 0;
    int samples = 0;
    int valid_codes = 0;
    bit sampling = 1'b0;

    stage_model #(.GAIN_IN_FIRST(1.99), .GAIN_DAC_FIRST(0.995), .GAIN_IN_LATER(1.99),
                  .GAIN_DAC_LATER(0.995), .NOISE_RMS(1.0e-4)) stage (
        .lclk(clk), .vin, .run, .first0, .samp0, .calmode, .selp, .seln, .selz, .selh, .dh, .dl
    );

`ifdef GATES
    adc_logic logic_top (
`else
    adc_logic #(.CAL_CONVERSIONS(8)) logic_top (
`endif
        .lclk(clk), .pd, .cal, .dh, .dl,
        .run, .first0, .samp0, .samp11, .rst, .calmode, .selp, .seln, .selz, .selh,
        .code, .valid, .cal_done
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count every output bit that is x or z once the power-up sequence is over
    always @(negedge clk) begin
        if (sampling) begin
            logic [22:0] outputs;
            outputs = {run, first0, samp0, samp11, rst, calmode, selp, seln, selz, selh, code, valid, cal_done};
            samples++;
            for (int i = 0; i < 23; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("reset: output bit %0d of {run..selh, code, valid, cal_done} is %b at %0t", 22 - i,
                                 outputs[i], $time);
                end
            end
            if (valid === 1'b1) valid_codes++;
        end
    end

    // Apply the power-up sequence: PD and CAL high together with the clock running
    initial begin
        $display("reset: PD and CAL high for %0d clocks from power-up, every register unknown", POWER_UP_CLOCKS);
        repeat (POWER_UP_CLOCKS) @(posedge clk);
        #5 pd = 1'b0;
        sampling = 1'b1;
        repeat (CAL_HOLD_CLOCKS) @(posedge clk);
        #5 cal = 1'b0;
        repeat (SAMPLED_CLOCKS - CAL_HOLD_CLOCKS) @(posedge clk);
        $display("reset: %0d clocks sampled, %0d codes with VALID, CAL_DONE %b", samples, valid_codes, cal_done);
        if (valid_codes == 0) begin
            $display("reset: no VALID code seen, the sequence did not reach conversion");
            unknown_outputs++;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
