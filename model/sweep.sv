`timescale 1ns/1ps

module sweep;

    localparam real PERIOD = 25.0;

    real vin;
    logic clk;
    logic rst_n;
    logic rst;
    logic force_one;
    logic clkd;
    logic bit_out;
    logic [7:0] code;
    logic valid;
    real sampled;

    adc_model modulator (
        .vin(vin), .clk(clk), .rst(rst), .force_one(force_one), .clkd(clkd), .bit_out(bit_out), .sampled(sampled)
    );

    adc_controller controller (
        .clk(clkd), .rst_n(rst_n), .bit_in(bit_out), .rst(rst), .force_one(force_one), .code(code), .valid(valid)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // one conversion an input, each input set while the last code is latched
    // the state is the integrator's at the last comparator clock before VALID, the end of the counted window
    initial begin
        string inputs_path;
        string codes_path;
        integer inputs;
        integer codes;
        integer count;
        real next;

        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "sweep: give +inputs=FILE and +codes=FILE");
        inputs = $fopen(inputs_path, "r");
        codes = $fopen(codes_path, "w");
        if (inputs == 0 || codes == 0)
            $fatal(1, "sweep: can't open %s or %s", inputs_path, codes_path);

        count = $fscanf(inputs, "%g", next);
        if (count != 1)
            $fatal(1, "sweep: no input in %s", inputs_path);
        vin = next;
        rst_n = 1'b0;
        #(PERIOD * 1.3) rst_n = 1'b1;

        forever begin
            @(posedge valid);
            $fwrite(codes, "%.9f %0d %.9e\n", vin, code, sampled);
            count = $fscanf(inputs, "%g", next);
            if (count != 1) begin
                $fclose(codes);
                $finish;
            end
            vin = next;
        end
    end

endmodule
