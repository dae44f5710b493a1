// Model bench: calibration, sine and ramp
`timescale 1ns/1ps

// Coefficients of the LMS engine, in units of 2^-18
`define WB_VALUE (dut.logic_top.wb / 262144.0)
`define WF_VALUE (dut.logic_top.wf / 262144.0)

module model_bench #(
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

    // Coherent sine: SINE_CYCLES periods in SINE_SAMPLES conversions
    parameter int SINE_SAMPLES = 4096,
    parameter int SINE_CYCLES = 127,
    parameter real SINE_AMPLITUDE = 0.891251,

    // Ramps from -RAMP_SPAN to +RAMP_SPAN in units of Vref
    parameter int RAMP_BEFORE = 8192,
    parameter int RAMP_AFTER = 32768,
    parameter real RAMP_SPAN = 1.05,

    // Conversions of each phase left out at either end, to cover the code latency
    parameter int GUARD = 8
) ();

    localparam real HALF_PERIOD = 1000.0 / 48.0;
    localparam real PI = 3.14159265358979;

    localparam int LIMIT_CONVERSIONS = 2 * SINE_SAMPLES + RAMP_BEFORE + RAMP_AFTER + CAL_CONVERSIONS
                                       + 8 * GUARD + 1000;

    localparam int IDLE = 0;
    localparam int SINE_BEFORE = 1;
    localparam int RAMP_BEFORE_PHASE = 2;
    localparam int CALIBRATION = 3;
    localparam int SINE_AFTER = 4;
    localparam int RAMP_AFTER_PHASE = 5;
    localparam int DONE = 6;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic cal = 1'b0;
    real vin = 0.0;
    logic [9:0] code;
    logic valid;
    logic cal_done;

    int phase = IDLE;
    int fed = 0;
    int cal_count = 0;
    int codes_file;
    int trace_file;
    string codes_name;
    string trace_name;
    string gain_in_name;
    string gain_out_name;

    adc_model #(
        .GAIN_IN_FIRST(GAIN_IN_FIRST), .GAIN_DAC_FIRST(GAIN_DAC_FIRST),
        .GAIN_IN_LATER(GAIN_IN_LATER), .GAIN_DAC_LATER(GAIN_DAC_LATER),
        .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS), .SEED(SEED),
        .THRESHOLD_HIGH(THRESHOLD_HIGH), .THRESHOLD_LOW(THRESHOLD_LOW),
        .LEVEL_POS(LEVEL_POS), .LEVEL_NEG(LEVEL_NEG), .LEVEL_ZERO(LEVEL_ZERO), .LEVEL_HALF(LEVEL_HALF),
        .OFFSET_FIRST(OFFSET_FIRST), .OFFSET_LATER(OFFSET_LATER),
        .DAC_OFFSET_FIRST(DAC_OFFSET_FIRST), .DAC_OFFSET_LATER(DAC_OFFSET_LATER),
        .BOW2_FIRST(BOW2_FIRST), .BOW3_FIRST(BOW3_FIRST), .BOW2_LATER(BOW2_LATER), .BOW3_LATER(BOW3_LATER),
        .SETTLING(SETTLING), .CAP_MISMATCH(CAP_MISMATCH),
        .THRESHOLD_HIGH_FIRST(THRESHOLD_HIGH_FIRST), .THRESHOLD_LOW_FIRST(THRESHOLD_LOW_FIRST),
        .CAL_CONVERSIONS(CAL_CONVERSIONS), .WB_INIT(1 << 17), .WF_INIT(1 << 17)
    ) dut (
        .clk(clk), .pd(pd), .cal(cal), .vin(vin), .code(code), .valid(valid), .cal_done(cal_done)
    );

    // Stage of the same corner without the mismatch draw, for the x2 gain against the transistors
    stage_model #(
        .GAIN_IN_FIRST(GAIN_IN_FIRST), .GAIN_DAC_FIRST(GAIN_DAC_FIRST),
        .GAIN_IN_LATER(GAIN_IN_LATER), .GAIN_DAC_LATER(GAIN_DAC_LATER),
        .OFFSET(OFFSET), .OFFSET_FIRST(OFFSET_FIRST), .OFFSET_LATER(OFFSET_LATER),
        .DAC_OFFSET_FIRST(DAC_OFFSET_FIRST), .DAC_OFFSET_LATER(DAC_OFFSET_LATER),
        .BOW2_FIRST(BOW2_FIRST), .BOW3_FIRST(BOW3_FIRST), .BOW2_LATER(BOW2_LATER), .BOW3_LATER(BOW3_LATER),
        .SETTLING(SETTLING), .CAP_MISMATCH(0.0)
    ) probe (
        .lclk(1'b0), .vin(0.0), .run(1'b0), .first0(1'b0), .samp0(1'b0), .calmode(1'b0),
        .selp(1'b0), .seln(1'b0), .selz(1'b0), .selh(1'b0), .dh(), .dl()
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Input of the conversion that samples on this clock
    function automatic real source(input int kind, input int index);
        real position;
        if (kind == SINE_BEFORE || kind == SINE_AFTER)
            return SINE_AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES * index / SINE_SAMPLES);
        if (kind == RAMP_BEFORE_PHASE || kind == RAMP_AFTER_PHASE) begin
            position = (index - GUARD) / real'(kind == RAMP_BEFORE_PHASE ? RAMP_BEFORE : RAMP_AFTER);
            if (position < 0.0) position = 0.0;
            if (position > 1.0) position = 1.0;
            return -RAMP_SPAN + 2.0 * RAMP_SPAN * position;
        end
        return 0.0;
    endfunction

    // Feed VIN to each VIN conversion, and trace the coefficients through the calibration
    always @(posedge dut.samp0) begin
        if (!dut.calmode) begin
            vin = source(phase, fed);
            fed = fed + 1;
        end else if (phase == CALIBRATION) begin
            $fdisplay(trace_file, "%0d %.9f %.9f", cal_count, `WB_VALUE, `WF_VALUE);
            cal_count = cal_count + 1;
        end
    end

    // Record every valid code with the phase it arrived in
    always @(negedge clk) begin
        if (valid) $fdisplay(codes_file, "%0d %0d", phase, code);
    end

    task automatic convert(input int kind, input int count);
        begin
            phase = kind;
            fed = 0;
            $display("model_bench: phase %0d, %0d conversions at %0t", kind, count, $time);
            wait (fed >= count);
        end
    endtask

    // Write the probe stage's x2 residue at each input of the gain file
    task automatic residues();
        int in_file, out_file, first, found;
        real x;
        begin
            in_file = $fopen(gain_in_name, "r");
            if (in_file == 0) begin
                $display("model_bench: cannot open %0s", gain_in_name);
                $fatal(1);
            end
            out_file = $fopen(gain_out_name, "w");
            while (!$feof(in_file)) begin
                found = $fscanf(in_file, "%d %f\n", first, x);
                if (found == 2)
                    $fdisplay(out_file, "%0d %.12f %.12f", first, x,
                              probe.residue(x, 0, first != 0, first != 0 ? 0.0 : x));
            end
            $fclose(in_file);
            $fclose(out_file);
        end
    endtask

    // Stop a run that hangs, such as a calibration that never completes
    initial begin
        #(LIMIT_CONVERSIONS * 24.0 * HALF_PERIOD);
        $display("model_bench: no end after %0d conversions", LIMIT_CONVERSIONS);
        $fatal(1);
    end

    initial begin
        if (!$value$plusargs("codes=%s", codes_name)) codes_name = "codes.txt";
        if (!$value$plusargs("trace=%s", trace_name)) trace_name = "trace.txt";
        if (!$value$plusargs("gain_in=%s", gain_in_name)) gain_in_name = "gain_in.txt";
        if (!$value$plusargs("gain_out=%s", gain_out_name)) gain_out_name = "gain_out.txt";
        codes_file = $fopen(codes_name, "w");
        trace_file = $fopen(trace_name, "w");

        // Clear the coefficients: PD and CAL together, CAL low before PD falls
        pd = 1'b1;
        cal = 1'b1;
        repeat (4) @(posedge clk);
        cal = 1'b0;
        repeat (4) @(posedge clk);
        pd = 1'b0;

        // Convert before any calibration, Wb = Wf = 1/2
        wait (valid);
        convert(SINE_BEFORE, SINE_SAMPLES + 2 * GUARD);
        convert(RAMP_BEFORE_PHASE, RAMP_BEFORE + 2 * GUARD);

        // Calibrate
        phase = CALIBRATION;
        $display("model_bench: calibration at %0t", $time);
        @(negedge clk) cal = 1'b1;
        repeat (4) @(negedge clk);
        cal = 1'b0;
        wait (!cal_done);
        wait (cal_done);
        $display("model_bench: calibrated after %0d conversions, Wb %.9f, Wf %.9f",
                 cal_count, `WB_VALUE, `WF_VALUE);
        wait (valid);

        // Convert after the calibration
        convert(SINE_AFTER, SINE_SAMPLES + 2 * GUARD);
        convert(RAMP_AFTER_PHASE, RAMP_AFTER + 2 * GUARD);
        phase = DONE;
        repeat (48) @(posedge clk);

        residues();
        $fclose(codes_file);
        $fclose(trace_file);
        $display("model_bench: done at %0t", $time);
        $finish;
    end

endmodule
