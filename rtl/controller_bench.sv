`timescale 1ns/1ps

module controller_bench;

    localparam real PERIOD = 25.0;
    localparam integer PHASES = 260;
    localparam integer FIRST_RUN = 2;
    localparam integer FIRST_COUNT = 3;
    localparam integer LAST_COUNT = 258;
    localparam integer LAST_PHASE = 259;
    localparam integer IDLE = -1;
    localparam integer CYCLE_LIMIT = 16 * PHASES;

    real vin;
    logic clk;
    logic rst_n;
    logic rst;
    logic force_one;
    logic clkd;
    logic bit_out;
    logic [7:0] code;
    logic valid;

    adc_model modulator (
        .vin(vin), .clk(clk), .rst(rst), .force_one(force_one), .clkd(clkd), .bit_out(bit_out), .sampled()
    );

    adc_controller controller (
        .clk(clkd), .rst_n(rst_n), .bit_in(bit_out), .rst(rst), .force_one(force_one), .code(code), .valid(valid)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    integer failures = 0;
    integer unknown_outputs = 0;

    // expected phase
    integer phase = IDLE;
    integer cycle = 0;
    integer ones = 0;
    integer start_cycle = IDLE;
    integer planned_code = IDLE;
    integer conversion_code = IDLE;
    integer conversions = 0;
    integer planned_conversions = 0;
    logic [7:0] held_code = 8'd0;
    logic last_rst = 1'b1;
    event cycle_started;

    integer centres [8] = '{0, 1, 32, 127, 128, 224, 254, 255};

    task automatic fail(input string message);
        failures += 1;
        $display("%t: %s", $realtime, message);
    endtask

    task automatic expect_bit(input string name, input logic value, input logic wanted);
        if (value !== wanted)
            fail($sformatf("%s %b in phase %0d, expected %b", name, value, phase, wanted));
    endtask

    task automatic check_reset_outputs(input string when);
        if (rst !== 1'b1 || force_one !== 1'b1 || code !== 8'd0 || valid !== 1'b0)
            fail($sformatf("%s: rst %b force_one %b code %0d valid %b, expected 1 1 0 0", when, rst, force_one, code, valid));
    endtask

    function automatic real code_centre(input integer value);
        return (value + 0.5) / 256.0 - 0.5;
    endfunction

    always @(posedge clkd) begin
        cycle += 1;
        if (!rst_n)
            phase = IDLE;
        else if (phase == IDLE || phase == LAST_PHASE)
            phase = 0;
        else
            phase += 1;
        if (phase == 0)
            conversion_code = planned_code;
        -> cycle_started;
    end

    // check 1 ns after the assertion, before any clock edge, so that a reset
    // that waits for the clock fails
    always @(negedge rst_n) begin
        phase = IDLE;
        start_cycle = IDLE;
        held_code = 8'd0;
        #1 check_reset_outputs("reset asserted");
    end

    // checks at mid-cycle
    always @(negedge clkd) begin
        if (phase == IDLE) begin
            check_reset_outputs(rst_n ? "released, before the first edge" : "reset held");
        end else begin
            expect_bit("rst", rst, phase < FIRST_RUN);
            expect_bit("force_one", force_one, phase < FIRST_COUNT);
            expect_bit("valid", valid, phase == LAST_PHASE);

            if (rst === 1'b1 && last_rst === 1'b0) begin
                if (start_cycle != IDLE && cycle - start_cycle != PHASES)
                    fail($sformatf("conversion of %0d cycles, expected %0d", cycle - start_cycle, PHASES));
                start_cycle = cycle;
            end else if (phase == 0 && start_cycle == IDLE) begin
                start_cycle = cycle;
            end

            if (phase == 0)
                ones = 0;
            if (phase >= FIRST_COUNT && phase <= LAST_COUNT) begin
                if ($isunknown(bit_out))
                    fail($sformatf("model bit %b in phase %0d", bit_out, phase));
                else
                    ones += bit_out;
            end

            if (valid === 1'b1) begin
                conversions += 1;
                if (code !== (ones > 255 ? 255 : ones))
                    fail($sformatf("code %0d, model fed %0d ones", code, ones));
                if (code !== conversion_code)
                    fail($sformatf("code %0d, expected %0d", code, conversion_code));
                held_code = code;
            end else if (code !== held_code) begin
                fail($sformatf("code changed to %0d without valid in phase %0d", code, phase));
                held_code = code;
            end
        end
        last_rst = rst;
    end

    task automatic count_unknown(input string name, input logic [7:0] value);
        if ($isunknown(value)) begin
            unknown_outputs += 1;
            $display("%t: %s unknown", $realtime, name);
        end
    endtask

    // unknown outputs
    always @(clkd) begin
        count_unknown("rst", rst);
        count_unknown("force_one", force_one);
        count_unknown("code", code);
        count_unknown("valid", valid);
    end

    task automatic report;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    task automatic wait_phase(input integer wanted);
        do @(cycle_started); while (phase != wanted);
    endtask

    // the next input goes in at phase 259, and phase 0 resets whatever the
    // integrator took from it
    task automatic convert_next(input real value, input integer wanted);
        wait_phase(LAST_PHASE);
        vin = value;
        planned_code = wanted;
        planned_conversions += 1;
    endtask

    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        fail($sformatf("time-out after %0d cycles", CYCLE_LIMIT));
        report();
    end

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // held reset at the start
        vin = 0.6;
        planned_code = 255;
        planned_conversions = 1;
        rst_n = 1'b0;
        #(PERIOD * 3.3) rst_n = 1'b1;

        // saturation
        convert_next(-0.6, 0);

        // code centres
        foreach (centres[i])
            convert_next(code_centre(centres[i]), centres[i]);

        // reset mid-conversion, off the edges
        wait_phase(LAST_PHASE);
        vin = code_centre(200);
        planned_code = 200;
        wait_phase(130);
        #7.3 rst_n = 1'b0;
        vin = code_centre(77);
        planned_code = 77;
        planned_conversions += 1;
        #(PERIOD * 2.4) rst_n = 1'b1;

        // last conversion
        wait_phase(LAST_PHASE);
        planned_code = IDLE;
        wait_phase(FIRST_COUNT + 2);
        @(negedge clkd);

        if (conversions != planned_conversions)
            fail($sformatf("%0d valid pulses, expected %0d", conversions, planned_conversions));
        report();
    end

endmodule
