// Logic bench around the model
`timescale 1ns/1ps

module logic_tb;

    parameter int CAL_CONVERSIONS = 4096;
    parameter real EFG = 0.01;
    parameter real EM = 0.005;
    parameter real OFFSET = 0.002;
    parameter real NOISE_RMS = 1.4e-4;
    parameter int SEED = 7;

    localparam real PERIOD = 41.667;
    localparam int PD_SETTLE = 16;
    localparam int PD_HOLDOFF = 2;
    localparam int WB_INIT = 1 << 17;
    localparam int WF_INIT = 1 << 17;
    localparam real CODE_TOLERANCE = 1.5;
    localparam int MAX_CONVERSIONS = 4096;
    localparam int LATENCY = 3;
    localparam real ROUNDING_BOUND = 0.95;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic cal = 1'b1;
    real vin = 0.0;
    logic [9:0] code;
    logic valid;
    logic cal_done;

    int failures = 0;
    int clock = 0;
    int checked_codes = 0;
    int checked_inputs = 0;
    real worst_reference = 0.0;
    real worst_input = 0.0;
    real worst_rounding = 0.0;
    int checked_estimates = 0;

    adc_model #(
        .GAIN_IN_FIRST((1.0 - EFG) * (2.0 + EM)), .GAIN_DAC_FIRST((1.0 - EFG) * (1.0 + EM)),
        .GAIN_IN_LATER((1.0 - EFG) * (2.0 + EM)), .GAIN_DAC_LATER((1.0 - EFG) * (1.0 + EM)),
        .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS), .SEED(SEED),
        .THRESHOLD_HIGH(0.27), .THRESHOLD_LOW(-0.23),
        .CAL_CONVERSIONS(CAL_CONVERSIONS), .WB_INIT(WB_INIT), .WF_INIT(WF_INIT)
    ) dut (
        .clk, .pd, .cal, .vin, .code, .valid, .cal_done
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic void fail(string message);
        failures++;
        $display("FAIL at clock %0d: %s", clock, message);
    endfunction

    // Conversions as the stage sees them, rebuilt from its own control lines and digits
    int sampled_at[MAX_CONVERSIONS];
    int ended_at[MAX_CONVERSIONS];
    bit calibration[MAX_CONVERSIONS];
    real sampled_vin[MAX_CONVERSIONS];
    int digits[MAX_CONVERSIONS][11];
    int used_wb[MAX_CONVERSIONS];
    int used_wf[MAX_CONVERSIONS];
    int used_offset[MAX_CONVERSIONS];
    int started = 0;
    int ended = 0;
    int open_digits = -1;
    bit open_x2 = 1'b0;

    // Scenario state that decides which conversions must give VALID
    int last_cal_edge = -1000;
    int last_pd_fall = -1000;
    int pd_conversions = 0;
    int cal_conversions_seen = 0;
    int last_cal_end = -1000;
    bit calibrating = 1'b0;
    bit expect_done = 1'b0;
    int expected_valid[$];

    // Take each sample and the eleven digits that follow it
    always @(negedge clk) begin
        if (!pd && dut.samp0) begin
            sampled_at[started % MAX_CONVERSIONS] = clock;
            calibration[started % MAX_CONVERSIONS] = dut.calmode;
            sampled_vin[started % MAX_CONVERSIONS] = !dut.calmode ? vin
                : dut.selp ? 0.25 : dut.seln ? -0.25 : dut.selz ? 0.0 : 0.5;
            open_x2 = dut.calmode && !dut.selh;
            open_digits = 0;
            ended = started;
            started++;
            pd_conversions++;
            if (dut.calmode) cal_conversions_seen++;
        end
    end

    always @(posedge clk) begin
        clock++;
        if (pd) begin
            open_digits = -1;
        end else if (open_digits >= 0) begin
            digits[ended % MAX_CONVERSIONS][open_digits] =
                (open_digits == 0 && open_x2) ? 0 : int'(dut.dh) + int'(dut.dl) - 1;
            open_digits++;
            if (open_digits == 11) begin
                ended_at[ended % MAX_CONVERSIONS] = clock;
                open_digits = -1;
                note_end(ended);
                ended++;
            end
        end
    end

    // Decide whether a finished conversion must give VALID LATENCY clocks later
    function automatic void note_end(int index);
        int slot;
        slot = index % MAX_CONVERSIONS;
        if (calibration[slot]) last_cal_end = clock;
        if (!calibration[slot]
            && sampled_at[slot] > last_cal_edge + 3
            && sampled_at[slot] > last_pd_fall + PD_SETTLE
            && pd_conversions > PD_HOLDOFF)
            expected_valid.push_back(index);
    endfunction

    // Keep the coefficients that the correction of each conversion uses, in the clock before its estimate
    always @(negedge clk) begin
        if (ended > 0 && ended_at[(ended - 1) % MAX_CONVERSIONS] == clock - (LATENCY - 2)) begin
            used_wb[(ended - 1) % MAX_CONVERSIONS] = dut.logic_top.lms.wb;
            used_wf[(ended - 1) % MAX_CONVERSIONS] = dut.logic_top.lms.wf;
            used_offset[(ended - 1) % MAX_CONVERSIONS] = $signed(dut.logic_top.lms.offset);
        end
    end

    // Reference correction with real arithmetic
    function automatic real estimate(int index);
        int slot;
        real value;
        real wb;
        real wf;
        slot = index % MAX_CONVERSIONS;
        value = digits[slot][10] / 2.0;
        wb = used_wb[slot] / 262144.0;
        wf = used_wf[slot] / 262144.0;
        for (int k = 9; k >= 0; k--) value = wb * value + wf * digits[slot][k];
        return value - used_offset[slot] / 262144.0;
    endfunction

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Check each estimate against the reference, in units of 2^-18, a clock before its VALID
    always @(negedge clk) begin : check_estimate
        real difference;
        if (!pd && dut.logic_top.ready === 1'b1 && ended > 0 && ended_at[(ended - 1) % MAX_CONVERSIONS] == clock - (LATENCY - 1)) begin
            difference = $signed(dut.logic_top.estimate) - estimate(ended - 1) * 262144.0;
            checked_estimates++;
            if (magnitude(difference) > worst_rounding) worst_rounding = magnitude(difference);
            if (magnitude(difference) > ROUNDING_BOUND)
                fail($sformatf("estimate %0d is %.3f x 2^-18 from the reference of conversion %0d",
                               $signed(dut.logic_top.estimate), difference, ended - 1));
        end
    end

    // Check every VALID against the conversion that ended LATENCY clocks before
    always @(negedge clk) begin : check_valid
        int index;
        real ideal;
        real wanted;
        real error;
        real input_error;
        if (valid === 1'b1) begin
            index = -1;
            for (int i = ended - 1; i >= 0 && i >= ended - 4; i--)
                if (ended_at[i % MAX_CONVERSIONS] == clock - LATENCY) index = i;
            if (index < 0) begin
                fail($sformatf("VALID with no conversion ending %0d clocks before", LATENCY));
            end else if ((expected_valid.size() == 0 || expected_valid[0] != index)
                         && !(clock <= last_cal_edge + 3 && !calibration[index % MAX_CONVERSIONS])) begin
                fail($sformatf("VALID for conversion %0d, which must not give one", index));
            end else begin
                ideal = 512.0 * (1.0 + estimate(index));
                wanted = ideal < 0.0 ? 0.0 : ideal > 1023.0 ? 1023.0 : ideal;
                error = code - wanted;
                if (expected_valid.size() > 0 && expected_valid[0] == index) void'(expected_valid.pop_front());
                checked_codes++;
                if (magnitude(error) > 0.51)
                    fail($sformatf("CODE %0d against the reference %.3f of conversion %0d", code, ideal, index));
                if (magnitude(error) > worst_reference) worst_reference = magnitude(error);
                if (cal_done && magnitude(sampled_vin[index % MAX_CONVERSIONS]) < 0.99) begin
                    input_error = code - 512.0 * (1.0 + sampled_vin[index % MAX_CONVERSIONS]);
                    checked_inputs++;
                    if (magnitude(input_error) > worst_input) worst_input = magnitude(input_error);
                    if (magnitude(input_error) > CODE_TOLERANCE)
                        fail($sformatf("CODE %0d is %.2f LSB from the input %.5f", code, input_error,
                                       sampled_vin[index % MAX_CONVERSIONS]));
                end
            end
        end
        while (expected_valid.size() > 0 && ended_at[expected_valid[0] % MAX_CONVERSIONS] < clock - LATENCY) begin
            fail($sformatf("no VALID for conversion %0d of input %.4f", expected_valid[0],
                           sampled_vin[expected_valid[0] % MAX_CONVERSIONS]));
            void'(expected_valid.pop_front());
        end
    end

    // Check that VALID is a known one-clock strobe
    logic valid_before = 1'b0;
    always @(negedge clk) begin
        if (valid === 1'b1 && valid_before === 1'b1) fail("VALID high for two clocks");
        if (clock > 1 && valid !== 1'b0 && valid !== 1'b1) fail("VALID unknown");
        if (valid === 1'b1 && ^code === 1'bx) fail("CODE unknown with VALID");
        valid_before = valid;
    end

    // Check CAL_DONE against the calibration in progress
    logic done_before = 1'b0;
    always @(negedge clk) begin
        if (!pd && cal_done === 1'b1 && done_before !== 1'b1) begin
            if (!expect_done)
                fail("CAL_DONE rose with no calibration completing");
            else if (cal_conversions_seen != CAL_CONVERSIONS)
                fail($sformatf("CAL_DONE rose after %0d calibration conversions", cal_conversions_seen));
            else if (clock - last_cal_end != LATENCY)
                fail($sformatf("CAL_DONE rose %0d clocks after the last calibration conversion ended",
                               clock - last_cal_end));
            expect_done = 1'b0;
            calibrating = 1'b0;
        end
        if (cal_done === 1'b1 && calibrating && clock > last_cal_edge + 3)
            fail("CAL_DONE high during a calibration");
        if (cal_done !== 1'b0 && cal_done !== 1'b1 && clock > 8) fail("CAL_DONE unknown");
        done_before = cal_done;
    end

    // Drive the pins
    task automatic wait_clocks(int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    // Forget the codes that a request or PD takes away; VALID may still come within the
    // synchroniser's three clocks of a request
    function automatic void drop_expected(int after);
        while (expected_valid.size() > 0
               && ended_at[expected_valid[expected_valid.size() - 1] % MAX_CONVERSIONS] + LATENCY >= after)
            void'(expected_valid.pop_back());
    endfunction

    task automatic raise_cal();
        cal = 1'b1;
        last_cal_edge = clock;
        drop_expected(clock);
        cal_conversions_seen = 0;
        calibrating = 1'b1;
        expect_done = 1'b1;
        wait_clocks(3);
        if (cal_done !== 1'b0) fail("CAL_DONE not cleared three clocks after the CAL edge");
        wait_clocks(3);
        cal = 1'b0;
    endtask

    task automatic power_down(int clocks, bit with_cal);
        pd = 1'b1;
        drop_expected(clock);
        if (with_cal) cal = 1'b1;
        if (calibrating) begin
            calibrating = 1'b0;
            expect_done = 1'b0;
        end
        wait_clocks(clocks);
        cal = 1'b0;
        wait_clocks(1);
        pd = 1'b0;
        last_pd_fall = clock;
        pd_conversions = 0;
    endtask

    task automatic wait_done();
        int limit = (CAL_CONVERSIONS + 8) * 12;
        while (cal_done !== 1'b1 && limit > 0) begin
            wait_clocks(1);
            limit--;
        end
        if (cal_done !== 1'b1) fail("calibration did not complete");
    endtask

    // Feed a ramp of inputs, one each conversion, across and beyond full scale
    task automatic convert_ramp(int count, real low, real high);
        for (int i = 0; i < count; i++) begin
            vin = low + (high - low) * i / (count - 1);
            wait_clocks(12);
        end
    endtask

    typedef struct packed {
        logic [17:0] wb;
        logic [17:0] wf;
        logic [21:0] offset;
    } coefficients_t;

    function automatic coefficients_t coefficients();
        coefficients_t c;
        c.wb = dut.logic_top.lms.wb;
        c.wf = dut.logic_top.lms.wf;
        c.offset = dut.logic_top.lms.offset;
        return c;
    endfunction

    function automatic void expect_coefficients(coefficients_t c, string when);
        coefficients_t now = coefficients();
        if (now != c)
            fail($sformatf("%s: Wb %0d, Wf %0d, offset %0d where %0d, %0d, %0d were due",
                           when, now.wb, now.wf, now.offset, c.wb, c.wf, c.offset));
    endfunction

    real wb_true = 1.0 / ((1.0 - EFG) * (2.0 + EM));
    real wf_true = (1.0 + EM) / (2.0 + EM);

    function automatic void expect_calibrated(string when);
        real wb_error = (dut.logic_top.lms.wb / 262144.0 - wb_true) * 4096.0;
        real wf_error = (dut.logic_top.lms.wf / 262144.0 - wf_true) * 4096.0;
        $display("logic: %s, Wb error %.3f, Wf error %.3f (2^-12), offset %0d (2^-18)",
                 when, wb_error, wf_error, dut.logic_top.lms.offset);
        if (wb_error > 1.0 || wb_error < -1.0 || wf_error > 1.0 || wf_error < -1.0)
            fail($sformatf("%s: coefficients off by %.2f and %.2f", when, wb_error, wf_error));
    endfunction

    coefficients_t kept;
    int offset_acc_before;

    initial begin
        // Power up: PD and CAL high together with the clock running, CAL held past PD
        $display("logic: power-up with PD and CAL, first calibration of %0d conversions", CAL_CONVERSIONS);
        wait_clocks(5);
        expect_coefficients({18'(WB_INIT), 18'(WF_INIT), 22'd0}, "after the power-up clear");
        if (cal_done !== 1'b0) fail("CAL_DONE not low after the power-up clear");
        pd = 1'b0;
        last_pd_fall = clock;
        pd_conversions = 0;
        last_cal_edge = clock + PD_SETTLE;
        calibrating = 1'b1;
        expect_done = 1'b1;
        wait_clocks(PD_SETTLE + 4);
        cal = 1'b0;
        wait_done();
        expect_calibrated("first calibration");

        // Convert a ramp across full scale
        $display("logic: ramp after the first calibration");
        convert_ramp(300, -1.05, 1.05);

        // PD alone keeps the coefficients and CAL_DONE
        $display("logic: PD alone");
        kept = coefficients();
        power_down(10, 1'b0);
        if (cal_done !== 1'b1) fail("CAL_DONE lost through PD alone");
        expect_coefficients(kept, "after PD alone");
        convert_ramp(100, -0.98, 0.98);

        // A second calibration starts from the kept coefficients and reloads the offset
        $display("logic: second calibration, offset register spoiled first");
        raise_cal();
        offset_acc_before = dut.logic_top.lms.offset_acc;
        dut.logic_top.lms.offset_acc = offset_acc_before + (4000 << 7);
        wait_clocks(12 * 6);
        if (dut.logic_top.lms.offset - offset_acc_before / 128 > 256
            || dut.logic_top.lms.offset - offset_acc_before / 128 < -256)
            fail($sformatf("offset %0d not reloaded by the first zero conversion (was %0d)",
                           dut.logic_top.lms.offset, offset_acc_before / 128));
        wait_done();
        expect_calibrated("second calibration");
        convert_ramp(100, -0.98, 0.98);

        // PD during a calibration leaves CAL_DONE low
        $display("logic: PD during a calibration");
        raise_cal();
        wait_clocks(12 * 40 + 5);
        power_down(6, 1'b0);
        wait_clocks(10);
        if (cal_done !== 1'b0) fail("CAL_DONE high after PD during a calibration");
        convert_ramp(30, -0.5, 0.5);
        if (cal_done !== 1'b0) fail("CAL_DONE rose after PD interrupted the calibration");

        // Raise CAL so that the synchroniser passes it on the clock that ends a VIN conversion
        $display("logic: third calibration, CAL seen as a conversion ends");
        while (dut.logic_top.sequencer.index !== 4'd8) wait_clocks(1);
        raise_cal();
        wait_done();
        expect_calibrated("third calibration");
        convert_ramp(50, -0.9, 0.9);

        // Raise CAL so that the synchroniser passes it on the clock after a VIN conversion ends
        $display("logic: fourth calibration, CAL seen on the clock after a conversion ends");
        while (dut.logic_top.sequencer.index !== 4'd9) wait_clocks(1);
        raise_cal();
        wait_done();
        expect_calibrated("fourth calibration");
        convert_ramp(50, -0.9, 0.9);

        // PD with CAL clears the coefficients and CAL_DONE
        $display("logic: PD with CAL");
        power_down(8, 1'b1);
        expect_coefficients({18'(WB_INIT), 18'(WF_INIT), 22'd0}, "after PD with CAL");
        if (cal_done !== 1'b0) fail("CAL_DONE not cleared by PD with CAL");
        convert_ramp(30, -0.5, 0.5);
        if (cal_done !== 1'b0) fail("CAL_DONE rose with no calibration");

        // A short PD pulse between clock edges, with CAL rising inside it, clears and calibrates
        $display("logic: short PD pulse with CAL, fifth calibration");
        wait_clocks(20);
        drop_expected(clock);
        #10 pd = 1'b1;
        #0.3 cal = 1'b1;
        #0.3 pd = 1'b0;
        last_pd_fall = clock;
        pd_conversions = 0;
        last_cal_edge = clock + PD_SETTLE;
        calibrating = 1'b1;
        expect_done = 1'b1;
        cal_conversions_seen = 0;
        wait_clocks(PD_SETTLE - 2);
        expect_coefficients({18'(WB_INIT), 18'(WF_INIT), 22'd0}, "after a short PD pulse with CAL");
        if (cal_done !== 1'b0) fail("CAL_DONE not cleared by a short PD pulse with CAL");
        wait_clocks(6);
        cal = 1'b0;
        wait_done();
        expect_calibrated("fifth calibration");
        convert_ramp(50, -0.9, 0.9);

        wait_clocks(30);
        $display("logic: %0d codes checked against the reference (worst %.3f LSB), %0d against the input (worst %.3f LSB)",
                 checked_codes, worst_reference, checked_inputs, worst_input);
        $display("logic: %0d estimates checked against the reference, worst rounding %.3f x 2^-18",
                 checked_estimates, worst_rounding);
        if (checked_codes < 500) fail($sformatf("only %0d codes checked", checked_codes));
        if (checked_estimates < 10000) fail($sformatf("only %0d estimates checked", checked_estimates));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
