// Routed logic switching record
`timescale 1ns/1ps

module activity_tb;

    localparam real HALF_PERIOD = 20.833;
    localparam int CLOCKS = 1200;

    logic lclk = 1'b0;
    logic pd = 1'b1;
    logic cal = 1'b1;
    logic dh = 1'b0;
    logic dl = 1'b1;
    logic run, first0, samp0, samp11, rst, calmode, selp, seln, selz, selh, valid, cal_done;
    logic [9:0] code;
    int seed = 7;
    int pick;

    adc_logic dut (
        .lclk, .pd, .cal, .dh, .dl, .run, .first0, .samp0, .samp11, .rst, .calmode,
        .selp, .seln, .selz, .selh, .code, .valid, .cal_done
    );

    always #HALF_PERIOD lclk = ~lclk;

    initial begin
        // Power up with CAL in PD, then let CAL fall before the settling ends, so the logic converts
        repeat (6) @(posedge lclk);
        #5 pd = 1'b0;
        repeat (3) @(posedge lclk);
        #5 cal = 1'b0;
        repeat (40) @(posedge lclk);

        // Record conversions with pseudo-random thermometer digits, changed once a clock away from both edges
        $dumpfile("activity.vcd");
        $dumpvars(0, activity_tb.dut);
        repeat (CLOCKS) begin
            @(posedge lclk);
            #10;
            pick = $unsigned($random(seed)) % 3;
            dh = pick == 2;
            dl = pick >= 1;
        end
        $display("activity: %0d clocks recorded", CLOCKS);
        $finish;
    end

endmodule
