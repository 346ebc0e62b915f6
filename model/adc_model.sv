`timescale 1ns/1ps

module adc_model (
    input  real  vin,
    input  logic clk,
    input  logic rst,
    input  logic force_one,
    output logic clkd,
    output logic bit_out,
    output real  sampled
);

    localparam real REFERENCE = 0.5;
    localparam real PI = 3.141592653589793;
    localparam real LEVEL = 0.3;
    localparam real OVERDRIVE_10MV = 10e-3;

    // block parameters
    real gain_neg_db, gain_mid_db, gain_pos_db;
    real ota_offset;
    real omega;
    real rc;
    real ratio;
    real comparator_offset;
    real comparator_delay;
    real comparator_delay_1mv;
    real clkd_delay;
    real dac_rise;
    real dac_fall;

    // integrator state and the inputs that drive it
    real y;
    real slope;
    realtime last;
    real applied_vin;
    logic applied_one;
    logic applied_reset;

    logic latch;
    integer cycle;
    logic flop;
    logic dac_bit;
    logic dac_force;
    logic switch_reset;

    // parameter file, one "name value" a line, every name required
    function automatic real read_parameter(input string path, input string wanted);
        integer file;
        integer count;
        string name;
        string line;
        real value;
        begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "model: can't open parameter file %s", path);
            while (!$feof(file)) begin
                count = $fgets(line, file);
                if (count > 0) begin
                    count = $sscanf(line, "%s %g", name, value);
                    if (count == 2 && name == wanted) begin
                        $fclose(file);
                        return value;
                    end
                end
            end
            $fclose(file);
            $fatal(1, "model: parameter %s missing from %s", wanted, path);
            return 0.0;
        end
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE given");
        gain_neg_db       = read_parameter(path, "ota_gain_neg_db");
        gain_mid_db       = read_parameter(path, "ota_gain_mid_db");
        gain_pos_db       = read_parameter(path, "ota_gain_pos_db");
        ota_offset        = read_parameter(path, "ota_offset_mv") * 1e-3;
        omega             = 2.0 * PI * read_parameter(path, "loop_ugf_mhz") * 1e-3;
        rc                = read_parameter(path, "rc_ns");
        ratio             = read_parameter(path, "dac_ratio");
        comparator_offset = read_parameter(path, "comparator_offset_mv") * 1e-3;
        comparator_delay  = read_parameter(path, "comparator_delay_ns");
        comparator_delay_1mv = read_parameter(path, "comparator_delay_1mv_ns");
        clkd_delay        = read_parameter(path, "clkd_delay_ns");
        dac_rise          = read_parameter(path, "dac_rise_ns");
        dac_fall          = read_parameter(path, "dac_fall_ns");
        if (!(omega > 0.0 && rc > 0.0 && ratio > 0.0 && comparator_delay > 0.0
              && comparator_delay_1mv >= comparator_delay && clkd_delay > 0.0
              && dac_rise > clkd_delay && dac_fall > clkd_delay))
            $fatal(1, "model: parameters out of range in %s", path);

        y = 0.0;
        slope = 0.0;
        last = 0.0;
        applied_vin = vin;
        applied_one = 1'b1;
        applied_reset = 1'b1;
        sampled = 0.0;
        latch = 1'b0;
        cycle = 0;
        flop = 1'b0;
        bit_out = 1'b0;
        dac_bit = 1'b0;
        dac_force = 1'b1;
        switch_reset = 1'b1;
    end

    // ota gain, linear in dB between the measured output levels
    function automatic real ota_gain(input real level);
        real db;
        begin
            if (level < 0.0)
                db = gain_mid_db + (gain_mid_db - gain_neg_db) * (level < -LEVEL ? -1.0 : level / LEVEL);
            else
                db = gain_mid_db + (gain_pos_db - gain_mid_db) * (level > LEVEL ? 1.0 : level / LEVEL);
            return 10.0 ** (db / 20.0);
        end
    endfunction

    function automatic real expm1(input real z);
        if (z > -1e-5 && z < 1e-5)
            return z + z * z / 2.0 + z * z * z / 6.0;
        return $exp(z) - 1.0;
    endfunction

    // integrator from the last event to now, exact for fixed inputs:
    //   y''/omega + (1 + 1/a + g/(omega rc)) y' + g/(a rc) y = (vin + vdac/ratio - g vos)/rc,  g = 1 + 1/ratio
    // with the ota gain a taken at the level where the step starts
    task automatic advance;
        real step;
        real gain;
        real g;
        real a2;
        real a1;
        real a0;
        real drive;
        real vdac;
        real q;
        real fast;
        real slow;
        real k_fast;
        real k_slow;
        begin
            step = $realtime - last;
            last = $realtime;
            if (applied_reset) begin
                y = 0.0;
                slope = 0.0;
            end else if (step > 0.0) begin
                gain = ota_gain(y);
                g = 1.0 + 1.0 / ratio;
                vdac = applied_one ? -REFERENCE : REFERENCE;
                a2 = 1.0 / omega;
                a1 = 1.0 + 1.0 / gain + g / (omega * rc);
                a0 = g / (gain * rc);
                drive = (applied_vin + vdac / ratio - g * ota_offset) / rc;
                q = -(a1 + $sqrt(a1 * a1 - 4.0 * a2 * a0)) / 2.0;
                fast = q / a2;
                slow = a0 / q;
                k_fast = (slope - slow * y + drive / q) / (fast - slow);
                k_slow = (slope - fast * y + fast * drive / a0) / (slow - fast);
                y = y + k_fast * expm1(fast * step) + k_slow * expm1(slow * step);
                slope = k_fast * fast * $exp(fast * step) + k_slow * slow * $exp(slow * step);
            end
        end
    endtask

    // inputs change only after the state has reached the event
    always @(vin) begin
        advance();
        applied_vin = vin;
    end

    always @(dac_bit or dac_force) begin
        advance();
        applied_one = dac_bit | dac_force;
    end

    always @(switch_reset) begin
        advance();
        applied_reset = switch_reset;
    end

    // comparator decision time against overdrive: the block's time at 10 mV, and below that the latch's
    // regeneration adds the same time for each decade less, as the block takes at 1 mV; none at zero overdrive
    function automatic real decision_time(input real overdrive);
        real size;
        begin
            size = overdrive < 0.0 ? -overdrive : overdrive;
            if (size >= OVERDRIVE_10MV)
                return comparator_delay;
            if (size == 0.0)
                return -1.0;
            return comparator_delay + (comparator_delay_1mv - comparator_delay) * $ln(OVERDRIVE_10MV / size) / $ln(10.0);
        end
    endfunction

    // comparator on the rising clock, its sr latch holds the decision; the comparator resets when the clock
    // falls, and a decision not reached by then is lost, so the latch keeps the last one
    task automatic decide(input real overdrive);
        real delay;
        logic one;
        integer started;
        begin
            one = overdrive > 0.0;
            delay = decision_time(overdrive);
            started = cycle;
            if (delay > 0.0)
                fork
                    begin
                        #(delay);
                        if (clk && cycle == started)
                            latch = one;
                    end
                join_none
        end
    endtask

    always @(posedge clk) begin
        advance();
        sampled = y;
        cycle = cycle + 1;
        decide(y - comparator_offset);
    end

    // CLKD falls with the clock in the circuit; only the controller's count uses that edge, half a period after BIT
    always @(clk)
        clkd <= #(clkd_delay) clk;

    // flip-flop and dac, delays counted from the comparator clock; a decision later than CLKD leaves the flip-flop
    // the latch's last one
    always @(posedge clkd) begin
        flop = latch;
        bit_out <= flop;
        if (flop != dac_bit)
            dac_bit <= #((flop ? dac_rise : dac_fall) - clkd_delay) flop;
    end

    // controller drives, through the same dac drivers
    always @(force_one)
        dac_force <= #((force_one ? dac_rise : dac_fall) - clkd_delay) force_one;

    always @(rst)
        switch_reset = rst;

endmodule
