`timescale 1ns/1ps

module adc_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    output logic       rst,
    output logic       force_one,
    output logic [7:0] code,
    output logic       valid
);

    localparam logic [8:0] FIRST_RUN   = 9'd2;
    localparam logic [8:0] FIRST_COUNT = 9'd3;
    localparam logic [8:0] LAST_COUNT  = 9'd258;
    localparam logic [8:0] LAST_PHASE  = 9'd259;

    logic       running;
    logic [8:0] phase;
    logic [8:0] next_phase;
    logic [8:0] ones;
    logic       counting;
    logic       reset_n;

    // ivlng sets the inputs before any process waits, so a reset held from
    // time zero makes no negedge on rst_n. always_comb runs once after the
    // other processes have started and replays that edge.
    always_comb reset_n = rst_n;

    // until the first edge after release every register reloads its reset
    // value, so only running can see a late or metastable release, which
    // costs at most one cycle and never splits the phase counter
    always_comb begin
        if (!running || phase == LAST_PHASE)
            next_phase = '0;
        else
            next_phase = phase + 9'd1;
    end

    assign counting = phase >= FIRST_COUNT && phase <= LAST_COUNT;

    // sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running   <= 1'b0;
            phase     <= '0;
            rst       <= 1'b1;
            force_one <= 1'b1;
            valid     <= 1'b0;
            code      <= '0;
        end else begin
            running   <= 1'b1;
            phase     <= next_phase;
            rst       <= next_phase < FIRST_RUN;
            force_one <= next_phase < FIRST_COUNT;
            valid     <= next_phase == LAST_PHASE;
            if (next_phase == LAST_PHASE)
                code <= ones[8] ? 8'd255 : ones[7:0];
        end
    end

    // ones counter, half a period after bit_in changes
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            ones <= '0;
        else if (phase < FIRST_RUN)
            ones <= '0;
        else if (counting)
            ones <= ones + {8'd0, bit_in};
    end

endmodule
