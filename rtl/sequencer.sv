// Cyclic ADC sequencer
`timescale 1ns/1ps

module sequencer #(
    parameter int CAL_CONVERSIONS = 8192,
    parameter int PD_HOLDOFF = 2,
    parameter int PD_SETTLE = 16
) (
    input  logic lclk,
    input  logic pd,
    input  logic cal,
    input  logic dh,
    input  logic dl,
    output logic run,
    output logic first0,
    output logic samp0,
    output logic samp11,
    output logic rst,
    output logic calmode,
    output logic selp,
    output logic seln,
    output logic selz,
    output logic selh,
    output logic reset,
    output logic clear,
    output logic cal_start,
    output logic done,
    output logic [2:0] done_kind,
    output logic accept,
    output logic [1:0] digit,
    output logic digit_stored,
    output logic digit_first,
    output logic cal_done
);

    // Conversion kinds, calibration kinds in their interleaved order
    localparam logic [2:0] KIND_VIN = 3'd0;
    localparam logic [2:0] KIND_X2_POS = 3'd1;
    localparam logic [2:0] KIND_X2_NEG = 3'd2;
    localparam logic [2:0] KIND_X2_ZERO = 3'd3;
    localparam logic [2:0] KIND_HALF = 3'd4;

    localparam int LEFT_BITS = $clog2(CAL_CONVERSIONS + 1);
    localparam int SETTLE_BITS = $clog2(PD_SETTLE + 1);
    localparam int HOLDOFF_BITS = $clog2(PD_HOLDOFF + 1);

    logic [SETTLE_BITS-1:0] settle;
    logic [2:0] cal_sync;
    logic [1:0] clear_sync;
    logic cal_edge;
    logic cal_seen;

    logic [3:0] index;
    logic [3:0] index_next;
    logic [2:0] kind;
    logic [2:0] kind_next;
    logic [1:0] step_now;
    logic [1:0] cal_step;
    logic [LEFT_BITS-1:0] cal_left;
    logic [HOLDOFF_BITS-1:0] holdoff;
    logic [1:0] decision;
    logic keep;
    logic closing;
    logic x2_now;
    logic cal_finish;

    // Hold the reset for PD_SETTLE clocks after PD falls
    // The bias restarts from zero after PD and at the slow corners is still settling after
    // these clocks; the PD_HOLDOFF conversions without VALID cover that.
    always_ff @(posedge lclk or posedge pd) begin
        if (pd) begin
            settle <= SETTLE_BITS'(PD_SETTLE - 1);
            reset <= 1'b1;
        end else begin
            if (settle != 0) settle <= settle - 1'b1;
            reset <= settle != 0;
        end
    end

    // Keep the edge detector's last stage low through the reset, so CAL held high through PD and
    // the settling reads as a fresh request on the first clock after the reset
    always_ff @(posedge lclk or posedge pd) begin
        if (pd) cal_sync <= 3'b000;
        else if (reset) cal_sync <= {1'b0, cal_sync[0], cal};
        else cal_sync <= {cal_sync[1:0], cal};
    end

    assign cal_edge = cal_sync[1] & ~cal_sync[2];

    // See CAL during PD on a second synchroniser that PD does not clear
    // This pair and everything it clears start unknown at power-up, so the power-up sequence
    // holds CAL high for three clocks within PD or its settling.
    always_ff @(posedge lclk) clear_sync <= {clear_sync[0], cal};

    // Clear the calibration while PD or its settling sees CAL
    always_ff @(posedge lclk) clear <= reset && clear_sync[1];

    // Mark a calibration request for the LMS engine and the correction
    // Both work a clock behind the conversion, because the digits reach them a clock late, so the
    // mark comes a clock late too.
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            cal_seen <= 1'b0;
            cal_start <= 1'b0;
        end else begin
            cal_seen <= cal_edge;
            cal_start <= cal_seen;
        end
    end

    // Pick the coming clock and the next conversion's kind
    assign index_next = (index == 4'd11) ? 4'd0 : index + 4'd1;
    assign step_now = cal_edge ? 2'd0 : cal_step;
    assign kind_next = (cal_edge || cal_left != 0) ? KIND_X2_POS + {1'b0, step_now} : KIND_VIN;
    assign x2_now = (kind == KIND_X2_POS) || (kind == KIND_X2_NEG) || (kind == KIND_X2_ZERO);
    assign cal_finish = index == 4'd10 && kind != KIND_VIN && cal_left == 0 && !cal_edge;

    // Set CAL_DONE once the last calibration conversion has updated the coefficients
    // The LMS engine applies a conversion's update two clocks after its last digit is stored, on
    // the clock that stores the next conversion's first digit.
    always_ff @(posedge lclk) begin
        if (reset && clear_sync[1]) cal_done <= 1'b0;
        else if (cal_edge) cal_done <= 1'b0;
        else if (!reset && closing && index == 4'd1) cal_done <= 1'b1;
    end

    // Capture the comparators' decision on the falling edge, in the phase 1 after their strobe
    // Their SR latches hold it until the next strobe, in the following phase 2, while the rising
    // edge can come as little as 0.5 ns after the decision at the cold corners with low resistors.
    always_ff @(negedge lclk or posedge reset) begin
        if (reset) decision <= 2'b00;
        else decision <= {dh, dl};
    end

    // Step the conversion
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            index <= 4'd10;
            kind <= KIND_VIN;
            cal_step <= 2'd0;
            cal_left <= '0;
            holdoff <= HOLDOFF_BITS'(PD_HOLDOFF);
            keep <= 1'b0;
            closing <= 1'b0;
            digit <= 2'b01;
            digit_stored <= 1'b0;
            digit_first <= 1'b0;
            done <= 1'b0;
            done_kind <= KIND_VIN;
            accept <= 1'b0;
        end else begin
            index <= index_next;
            done <= index == 4'd11;

            // Store the digit captured in this clock's phase 1; x2 mode forces D1 to 0
            if (index == 4'd1 && x2_now) digit <= 2'b01;
            else if (index >= 4'd1) digit <= decision;
            digit_stored <= index >= 4'd1 && index <= 4'd10;
            digit_first <= index == 4'd1;

            // Close the conversion after its eleventh decision, and choose the next
            // The correction finishes it a clock later, once the eleventh digit is stored.
            if (index == 4'd10) begin
                done_kind <= kind;
                accept <= keep && kind == KIND_VIN && !cal_edge;
                kind <= kind_next;
                if (cal_edge) closing <= 1'b0;
                else if (cal_finish) closing <= 1'b1;
                else if (closing) closing <= 1'b0;
                if (holdoff != 0) holdoff <= holdoff - 1'b1;
                if (kind_next != KIND_VIN) begin
                    cal_step <= step_now + 2'd1;
                    cal_left <= (cal_edge ? LEFT_BITS'(CAL_CONVERSIONS) : cal_left) - 1'b1;
                    keep <= 1'b0;
                end else begin
                    keep <= holdoff == 0;
                end
            end else if (cal_edge) begin
                cal_step <= 2'd0;
                cal_left <= LEFT_BITS'(CAL_CONVERSIONS);
                keep <= 1'b0;
                closing <= 1'b0;
            end
        end
    end

    // Decode the coming clock for the analog switch decode
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            run <= 1'b0;
            first0 <= 1'b0;
            samp0 <= 1'b0;
            samp11 <= 1'b0;
            rst <= 1'b1;
            calmode <= 1'b0;
            {selp, seln, selz, selh} <= 4'b0000;
        end else begin
            run <= (index_next >= 4'd1) && (index_next <= 4'd10);
            first0 <= (index_next == 4'd1) && x2_now;
            samp0 <= (index_next == 4'd0);
            samp11 <= (index_next == 4'd11);
            rst <= (index_next == 4'd11) || (index_next == 4'd0);
            if (index == 4'd10) begin
                calmode <= kind_next != KIND_VIN;
                selp <= kind_next == KIND_X2_POS;
                seln <= kind_next == KIND_X2_NEG;
                selz <= kind_next == KIND_X2_ZERO;
                selh <= kind_next == KIND_HALF;
            end
        end
    end

endmodule
