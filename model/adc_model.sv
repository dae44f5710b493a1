// Cyclic ADC real-number model
`timescale 1ns/1ps

module adc_model #(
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
    parameter real OFFSET_FIRST = OFFSET,
    parameter real OFFSET_LATER = OFFSET,
    parameter real DAC_OFFSET_FIRST = 0.0,
    parameter real DAC_OFFSET_LATER = 0.0,
    parameter real BOW2_FIRST = 0.0,
    parameter real BOW3_FIRST = 0.0,
    parameter real BOW2_LATER = 0.0,
    parameter real BOW3_LATER = 0.0,
    parameter real SETTLING = 0.0,
    parameter real CAP_MISMATCH = 0.0,
    parameter real THRESHOLD_HIGH_FIRST = THRESHOLD_HIGH,
    parameter real THRESHOLD_LOW_FIRST = THRESHOLD_LOW,
    parameter int CAL_CONVERSIONS = 8192,
    parameter int WB_INIT = 1 << 17,
    parameter int WF_INIT = 1 << 17
) (
    input logic clk,
    input logic pd,
    input logic cal,
    input real vin,
    output logic [9:0] code,
    output logic valid,
    output logic cal_done
);

    logic run, first0, samp0, samp11, rst, calmode, selp, seln, selz, selh;
    logic dh, dl;

    stage_model #(
        .GAIN_IN_FIRST(GAIN_IN_FIRST), .GAIN_DAC_FIRST(GAIN_DAC_FIRST),
        .GAIN_IN_LATER(GAIN_IN_LATER), .GAIN_DAC_LATER(GAIN_DAC_LATER),
        .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS), .SEED(SEED),
        .THRESHOLD_HIGH(THRESHOLD_HIGH), .THRESHOLD_LOW(THRESHOLD_LOW),
        .LEVEL_POS(LEVEL_POS), .LEVEL_NEG(LEVEL_NEG), .LEVEL_ZERO(LEVEL_ZERO), .LEVEL_HALF(LEVEL_HALF),
        .OFFSET_FIRST(OFFSET_FIRST), .OFFSET_LATER(OFFSET_LATER),
        .DAC_OFFSET_FIRST(DAC_OFFSET_FIRST), .DAC_OFFSET_LATER(DAC_OFFSET_LATER),
        .BOW2_FIRST(BOW2_FIRST), .BOW3_FIRST(BOW3_FIRST), .BOW2_LATER(BOW2_LATER), .BOW3_LATER(BOW3_LATER),
        .SETTLING(SETTLING), .CAP_MISMATCH(CAP_MISMATCH),
        .THRESHOLD_HIGH_FIRST(THRESHOLD_HIGH_FIRST), .THRESHOLD_LOW_FIRST(THRESHOLD_LOW_FIRST)
    ) stage (
        .lclk(clk), .vin(vin), .run(run), .first0(first0), .samp0(samp0), .calmode(calmode),
        .selp(selp), .seln(seln), .selz(selz), .selh(selh), .dh(dh), .dl(dl)
    );

    adc_logic #(
        .CAL_CONVERSIONS(CAL_CONVERSIONS), .WB_INIT(WB_INIT), .WF_INIT(WF_INIT)
    ) logic_top (
        .lclk(clk), .pd(pd), .cal(cal), .dh(dh), .dl(dl),
        .run(run), .first0(first0), .samp0(samp0), .samp11(samp11), .rst(rst), .calmode(calmode),
        .selp(selp), .seln(seln), .selz(selz), .selh(selh),
        .code(code), .valid(valid), .cal_done(cal_done)
    );

endmodule
