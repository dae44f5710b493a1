// Sequencer control-line trace
`timescale 1ns/1ps

module control_tb;

    localparam real PERIOD = 41.667;
    localparam int CLOCKS = 1500;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic cal = 1'b1;
    logic dh = 1'b0;
    logic dl = 1'b1;
    logic run, first0, samp0, samp11, rst, calmode, selp, seln, selz, selh;
    logic [15:0] lfsr = 16'hACE1;
    int clock = 0;

    sequencer #(.CAL_CONVERSIONS(6)) sequencer (
        .lclk(clk), .pd, .cal, .dh, .dl,
        .run, .first0, .samp0, .samp11, .rst, .calmode, .selp, .seln, .selz, .selh
    );

    always #(PERIOD / 2) clk = ~clk;

    // Print the control lines once they have settled after each edge
    always @(negedge clk) begin
        $display("%0d %b%b%b%b%b%b%b%b%b%b", clock, run, first0, samp0, samp11, rst, calmode, selp, seln, selz,
                 selh);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dl <= lfsr[0] | lfsr[1];
        dh <= lfsr[0] & lfsr[1];
    end

    always @(posedge clk) clock++;

    task automatic at(int when);
        while (clock < when) @(posedge clk);
        #5;
    endtask

    initial begin
        // Power up, calibrate, then CAL edges, PD with and without CAL, and a short PD pulse
        at(5);
        pd = 1'b0;
        at(25);
        cal = 1'b0;
        at(200);
        cal = 1'b1;
        at(205);
        cal = 1'b0;
        at(420);
        pd = 1'b1;
        at(423);
        pd = 1'b0;
        at(520);
        cal = 1'b1;
        at(524);
        cal = 1'b0;
        at(560);
        cal = 1'b1;
        at(566);
        cal = 1'b0;
        at(800);
        #10 pd = 1'b1;
        #0.3 cal = 1'b1;
        #0.3 pd = 1'b0;
        at(825);
        cal = 1'b0;
        at(1100);
        pd = 1'b1;
        cal = 1'b1;
        at(1106);
        cal = 1'b0;
        at(1107);
        pd = 1'b0;
        at(CLOCKS);
        $finish;
    end

endmodule
