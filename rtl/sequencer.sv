`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic pol,
    output logic hold,
    output logic sample,
    output logic force_p,
    output logic force_n
);

    // request codes, hold stored inverted so that a cleared register reads hold
    localparam logic [3:0] HOLD    = 4'b0000;
    localparam logic [3:0] SAMPLE  = 4'b0011;
    localparam logic [3:0] FORCE_P = 4'b0101;
    localparam logic [3:0] FORCE_N = 4'b1001;

    localparam logic [2:0] LAST_PERIOD = 3'd7;

    // Reset is asserted at once and released on a falling edge, half a period
    // ahead of the first rising edge that can start the sequence. rst_n also
    // carries the vddd detector, so the state left by a supply loss never runs.
    logic reset_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_n <= 1'b0;
        else
            reset_n <= 1'b1;
    end

    // frame state, rising edge
    logic       running;
    logic       testing;
    logic       polarity;
    logic [2:0] period;

    logic       boundary;
    logic       next_testing;
    logic       next_polarity;
    logic [2:0] next_period;

    // The first cycle after reset is a normal one, so that HOLD and SAMPLE follow
    // a reset or a supply loss at once even with TEST held high.
    assign boundary      = !running || !testing || period == LAST_PERIOD;
    assign next_testing  = boundary ? test && running : testing;
    assign next_polarity = boundary ? pol : polarity;
    assign next_period   = boundary ? 3'd0 : period + 3'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running  <= 1'b0;
            testing  <= 1'b0;
            polarity <= 1'b0;
            period   <= 3'd0;
        end else begin
            running  <= 1'b1;
            testing  <= next_testing;
            polarity <= next_polarity;
            period   <= next_period;
        end
    end

    // request for the half period that each edge starts
    function automatic logic [3:0] force_code(input logic positive);
        return positive ? FORCE_P : FORCE_N;
    endfunction

    logic [3:0] rise_code;
    logic [3:0] fall_code;

    always_comb begin
        if (next_testing && next_period != LAST_PERIOD)
            rise_code = force_code(next_polarity);
        else
            rise_code = HOLD;

        if (!running)
            fall_code = HOLD;
        else if (testing && period != LAST_PERIOD)
            fall_code = force_code(polarity);
        else
            fall_code = SAMPLE;
    end

    // Each request is the xor of a rising-edge and a falling-edge register.
    // Only one of the two changes at an edge, so the outputs cannot glitch.
    logic [3:0] rise_q;
    logic [3:0] fall_q;
    logic [3:0] request;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            rise_q <= HOLD;
        else
            rise_q <= rise_code ^ fall_q;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            fall_q <= HOLD;
        else
            fall_q <= fall_code ^ rise_q;
    end

    assign request = rise_q ^ fall_q;
    assign hold    = !request[0];
    assign sample  = request[1];
    assign force_p = request[2];
    assign force_n = request[3];

endmodule
