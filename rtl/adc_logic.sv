// Cyclic ADC logic
`timescale 1ns/1ps

module adc_logic #(
    parameter int CAL_CONVERSIONS = 8192,
    parameter int WB_INIT = 1 << 17,
    parameter int WF_INIT = 1 << 17,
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
    output logic [9:0] code,
    output logic valid,
    output logic cal_done
);

    logic reset;
    logic clear;
    logic cal_start;
    logic done;
    logic [2:0] done_kind;
    logic accept;
    logic [1:0] digit;
    logic digit_stored;
    logic digit_first;
    logic ready;
    logic [2:0] ready_kind;
    logic signed [22:0] estimate;
    logic [17:0] wb;
    logic [17:0] wf;
    logic signed [21:0] offset;

    sequencer #(
        .CAL_CONVERSIONS(CAL_CONVERSIONS),
        .PD_HOLDOFF(PD_HOLDOFF),
        .PD_SETTLE(PD_SETTLE)
    ) sequencer (
        .lclk, .pd, .cal, .dh, .dl,
        .run, .first0, .samp0, .samp11, .rst, .calmode, .selp, .seln, .selz, .selh,
        .reset, .clear, .cal_start, .done, .done_kind, .accept, .digit, .digit_stored, .digit_first, .cal_done
    );

    correction correction (
        .lclk, .reset, .cal_start, .digit, .digit_stored, .digit_first, .done, .done_kind, .accept,
        .wb, .wf, .offset,
        .ready, .ready_kind, .estimate, .code, .valid
    );

    lms #(
        .WB_INIT(WB_INIT),
        .WF_INIT(WF_INIT)
    ) lms (
        .lclk, .clear, .cal_start, .ready, .ready_kind, .estimate,
        .wb, .wf, .offset
    );

endmodule
