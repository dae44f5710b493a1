// Digital correction
`timescale 1ns/1ps

module correction (
    input  logic lclk,
    input  logic reset,
    input  logic cal_start,
    input  logic [1:0] digit,
    input  logic digit_stored,
    input  logic digit_first,
    input  logic done,
    input  logic [2:0] done_kind,
    input  logic accept,
    input  logic [17:0] wb,
    input  logic [17:0] wf,
    input  logic signed [21:0] offset,
    output logic ready,
    output logic [2:0] ready_kind,
    output logic signed [22:0] estimate,
    output logic [9:0] code,
    output logic valid
);

    // The weight and the sum carry six guard bits below 2^-18 of Vref
    // The weight is rounded in each of nine products, and with fewer guard bits its error would
    // reach the code by more than the final rounding does.
    localparam int GUARD = 6;
    localparam int FRACTION = 18 + GUARD;
    localparam logic signed [FRACTION+4:0] ONE = 1 <<< FRACTION;
    localparam logic signed [23:0] V_MAX = 24'sh1FFFFF;
    localparam logic signed [23:0] V_MIN = -24'sh200000;

    // The multiplier takes the sum without its last four bits, as wide as the weight
    // The sum starts half of those bits high, so that dropping them rounds it.
    localparam int DROP = 4;
    localparam logic signed [FRACTION+4:0] DROP_HALF = 1 <<< (DROP - 1);
    localparam int SUM_FRACTION = 18 + FRACTION - DROP;

    logic [FRACTION-1:0] weight;
    logic signed [FRACTION+4:0] sum;
    logic signed [FRACTION:0] factor;
    logic [17:0] coefficient;
    logic signed [FRACTION+19:0] product;
    logic [FRACTION-1:0] weight_next;
    logic signed [FRACTION+19:0] last_term;
    logic signed [FRACTION+19:0] total;
    logic signed [23:0] rounded_total;
    logic signed [21:0] value;
    logic kept;
    logic signed [22:0] shifted;
    logic signed [13:0] rounded;

    // Share the one multiplier between Wb^(k-1) Wb on each digit and Wf times the sum at the end
    assign factor = done ? sum[FRACTION+4:DROP] : $signed({1'b0, weight});
    assign coefficient = done ? wf : wb;
    assign product = factor * $signed({1'b0, coefficient});
    assign weight_next = FRACTION'((product + (1 <<< 17)) >>> 18);

    // Add D11 Wb^10 / 2 to Wf times the sum, round to 2^-18 and keep within the residue range
    always_comb begin
        case (digit)
            2'b11: last_term = $signed({7'b0, weight, 13'b0});
            2'b00: last_term = -$signed({7'b0, weight, 13'b0});
            default: last_term = '0;
        endcase
        total = product + last_term + (1 <<< (SUM_FRACTION - 19));
        rounded_total = 24'(total >>> (SUM_FRACTION - 18));
        if (rounded_total > V_MAX) value = V_MAX[21:0];
        else if (rounded_total < V_MIN) value = V_MIN[21:0];
        else value = rounded_total[21:0];
    end

    // Accumulate D(k) Wb^(k-1) as each of D1 to D10 is stored
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            weight <= '0;
            sum <= '0;
        end else if (digit_stored && digit_first) begin
            weight <= {wb, {GUARD{1'b0}}};
            case (digit)
                2'b11: sum <= ONE + DROP_HALF;
                2'b00: sum <= -ONE + DROP_HALF;
                default: sum <= DROP_HALF;
            endcase
        end else if (digit_stored) begin
            weight <= weight_next;
            case (digit)
                2'b11: sum <= sum + $signed({5'b0, weight});
                2'b00: sum <= sum - $signed({5'b0, weight});
                default: ;
            endcase
        end
    end

    // Finish the estimate on the clock after D11 and remove the offset
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            kept <= 1'b0;
            ready <= 1'b0;
            ready_kind <= '0;
            estimate <= '0;
        end else begin
            ready <= done;
            if (done) begin
                kept <= accept;
                ready_kind <= done_kind;
                estimate <= value - offset;
            end
        end
    end

    // Round 512 (1 + Vin) and clip it to the code range
    // A calibration request in the clock before drops the code, so that VALID stays low from it.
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
