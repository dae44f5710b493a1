// Digital correction
`timescale 1ns/1ps

module correction (
    input  logic lclk,
    input  logic reset,
    input  logic cal_start,
    input  logic done,
    input  logic [2:0] done_kind,
    input  logic accept,
    input  logic [21:0] digits,
    input  logic [17:0] wb,
    input  logic [17:0] wf,
    input  logic signed [21:0] offset,
    output logic ready,
    output logic [2:0] ready_kind,
    output logic signed [22:0] estimate,
    output logic [9:0] code,
    output logic valid
);

    // Values are signed fixed point in units of 2^-18 of Vref, residues within +-8
    localparam logic signed [21:0] V_MAX = 22'sh1FFFFF;
    localparam logic signed [21:0] V_MIN = -22'sh200000;
    localparam logic signed [21:0] HALF = 22'sd131072;

    logic signed [21:0] value;
    logic signed [21:0] start_value;
    logic signed [21:0] horner_in;
    logic [1:0] horner_digit;
    logic signed [40:0] product;
    logic signed [23:0] horner_sum;
    logic signed [21:0] horner_out;
    logic [17:0] pending;
    logic [3:0] count;
    logic busy;
    logic kept;
    logic [2:0] kind;
    logic signed [22:0] shifted;
    logic signed [13:0] rounded;

    // Start from D11/2
    always_comb begin
        case (digits[1:0])
            2'b11: start_value = HALF;
            2'b00: start_value = -HALF;
            default: start_value = '0;
        endcase
    end

    // Take one Horner step, V(k-1) = Wb V(k) + Wf D(k), on the one multiplier
    assign horner_in = done ? start_value : value;
    assign horner_digit = done ? digits[3:2] : pending[1:0];
    assign product = $signed({1'b0, wb}) * horner_in;

    always_comb begin
        horner_sum = 24'(product >>> 18) + 24'(product[17]);
        case (horner_digit)
            2'b11: horner_sum = horner_sum + $signed({6'b0, wf});
            2'b00: horner_sum = horner_sum - $signed({6'b0, wf});
            default: ;
        endcase
        if (horner_sum > V_MAX) horner_out = V_MAX;
        else if (horner_sum < V_MIN) horner_out = V_MIN;
        else horner_out = horner_sum[21:0];
    end

    // Run D10 down to D1 over ten clocks, then remove the offset
    // A calibration request drops the code in progress, so that VALID stays low from the request.
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            value <= '0;
            pending <= '0;
            count <= '0;
            busy <= 1'b0;
            kept <= 1'b0;
            kind <= '0;
            ready <= 1'b0;
            ready_kind <= '0;
            estimate <= '0;
        end else begin
            ready <= 1'b0;
            if (done) begin
                value <= horner_out;
                pending <= digits[21:4];
                count <= 4'd1;
                busy <= 1'b1;
                kept <= accept;
                kind <= done_kind;
            end else if (busy && count != 4'd10) begin
                value <= horner_out;
                pending <= pending >> 2;
                count <= count + 4'd1;
                if (cal_start) kept <= 1'b0;
            end else if (busy) begin
                if (cal_start) kept <= 1'b0;
                estimate <= value - offset;
                ready <= 1'b1;
                ready_kind <= kind;
                busy <= 1'b0;
            end
        end
    end

    // Round 512 (1 + Vin) and clip it to the code range
    assign shifted = (estimate + 23'sd256) >>> 9;
    assign rounded = 14'(shifted) + 14'sd512;

    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            code <= '0;
            valid <= 1'b0;
        end else begin
            valid <= ready && kept && !cal_start;
            if (ready && kept && !cal_start) begin
                if (rounded < 0) code <= 10'd0;
                else if (rounded > 14'sd1023) code <= 10'd1023;
                else code <= rounded[9:0];
            end
        end
    end

endmodule
