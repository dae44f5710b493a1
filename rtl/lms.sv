// LMS calibration engine
`timescale 1ns/1ps

module lms #(
    parameter int WB_INIT = 1 << 17,
    parameter int WF_INIT = 1 << 17
) (
    input  logic lclk,
    input  logic clear,
    input  logic cal_start,
    input  logic ready,
    input  logic [2:0] ready_kind,
    input  logic signed [22:0] estimate,
    output logic [17:0] wb,
    output logic [17:0] wf,
    output logic signed [21:0] offset
);

    localparam logic [2:0] KIND_X2_POS = 3'd1;
    localparam logic [2:0] KIND_X2_NEG = 3'd2;
    localparam logic [2:0] KIND_X2_ZERO = 3'd3;
    localparam logic [2:0] KIND_HALF = 3'd4;

    // Accumulators carry seven bits below the coefficients' 2^-18, so a step of 1/128 adds the
    // error itself and a small error still moves them
    localparam int GUARD = 7;
    localparam logic signed [26:0] ACC_MAX = 27'sd33554431;

    logic [24:0] wb_acc;
    logic [24:0] wf_acc;
    logic signed [28:0] offset_acc;
    logic offset_loaded;
    logic signed [23:0] known;
    logic signed [23:0] error;
    logic signed [26:0] step;
    logic signed [26:0] wb_next;
    logic signed [26:0] wf_next;

    assign wb = wb_acc[24:GUARD];
    assign wf = wf_acc[24:GUARD];
    assign offset = offset_acc[28:GUARD];

    // Compare the estimate with the known input, and signed by it
    always_comb begin
        case (ready_kind)
            KIND_X2_POS: known = 24'sd65536;
            KIND_X2_NEG: known = -24'sd65536;
            KIND_HALF: known = 24'sd131072;
            default: known = '0;
        endcase
        error = 24'(estimate) - known;
        step = (ready_kind == KIND_X2_NEG) ? -27'(error) : 27'(error);
        wb_next = $signed({2'b0, wb_acc}) - step;
        wf_next = $signed({2'b0, wf_acc}) - step;
    end

    // Update Wb from x2 mode and Wf from normal mode, within the coefficient range
    always_ff @(posedge lclk) begin
        if (clear) begin
            wb_acc <= 25'(WB_INIT) << GUARD;
            wf_acc <= 25'(WF_INIT) << GUARD;
        end else if (ready && (ready_kind == KIND_X2_POS || ready_kind == KIND_X2_NEG)) begin
            if (wb_next < 0) wb_acc <= '0;
            else if (wb_next > ACC_MAX) wb_acc <= 25'(ACC_MAX);
            else wb_acc <= wb_next[24:0];
        end else if (ready && ready_kind == KIND_HALF) begin
            if (wf_next < 0) wf_acc <= '0;
            else if (wf_next > ACC_MAX) wf_acc <= 25'(ACC_MAX);
            else wf_acc <= wf_next[24:0];
        end
    end

    // Load the offset from the first zero-input conversion after a request, then refine it
    // The estimate already has the offset removed, so adding it to the accumulator is a step of
    // 1/128 towards the new measurement.
    always_ff @(posedge lclk) begin
        if (clear) begin
            offset_acc <= '0;
            offset_loaded <= 1'b0;
        end else if (cal_start) begin
            offset_loaded <= 1'b0;
        end else if (ready && ready_kind == KIND_X2_ZERO) begin
            if (offset_loaded) offset_acc <= offset_acc + 29'(estimate);
            else offset_acc <= 29'(estimate + 23'(offset)) <<< GUARD;
            offset_loaded <= 1'b1;
        end
    end

endmodule
