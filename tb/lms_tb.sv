// LMS engine bench
`timescale 1ns/1ps

module lms_tb;

    parameter real EFG = 0.01;
    parameter real EM = 0.01;
    parameter real NOISE_RMS = 1.0e-4;
    parameter int SEED = 1;

    localparam real PERIOD = 41.667;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic cal = 1'b1;
    real vin = 0.0;
    logic [9:0] code;
    logic valid;
    logic cal_done;
    int updates = 0;

    adc_model #(
        .GAIN_IN_FIRST((1.0 - EFG) * (2.0 + EM)), .GAIN_DAC_FIRST((1.0 - EFG) * (1.0 + EM)),
        .GAIN_IN_LATER((1.0 - EFG) * (2.0 + EM)), .GAIN_DAC_LATER((1.0 - EFG) * (1.0 + EM)),
        .NOISE_RMS(NOISE_RMS), .SEED(SEED)
    ) dut (
        .clk, .pd, .cal, .vin, .code, .valid, .cal_done
    );

    always #(PERIOD / 2) clk = ~clk;

    // Print each calibration conversion's update as the engine applies it
    always @(posedge clk) begin
        if (!pd && dut.logic_top.ready && dut.logic_top.ready_kind != 3'd0) begin
            updates = updates + 1;
            #1 $display("update %0d %0d %0d %0d %0d", updates, dut.logic_top.ready_kind,
                        dut.logic_top.wb, dut.logic_top.wf, dut.logic_top.offset);
        end
    end

    // Power up with PD and CAL, keep CAL high so that the calibration starts at once
    initial begin
        $display("calibration %0d", dut.CAL_CONVERSIONS);
        repeat (4) @(posedge clk);
        #5 pd = 1'b0;
        repeat (20) @(posedge clk);
        #5 cal = 1'b0;
        for (int i = 0; i < 12 * (dut.CAL_CONVERSIONS + 8) && cal_done !== 1'b1; i++) @(posedge clk);
        repeat (30) @(posedge clk);
        if (cal_done === 1'b1) $display("done %0d", updates);
        else $display("calibration did not complete after %0d updates", updates);
        $finish;
    end

endmodule
