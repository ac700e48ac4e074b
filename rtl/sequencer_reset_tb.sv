`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 31250.0;
    localparam real HALF = PERIOD / 2.0;
    localparam int SEED = 20261221;
    localparam int RANDOM_HALVES = 40;
    localparam int RESET_HALVES = 6;
    localparam int RUN_HALVES = 80;

    logic clk;
    logic rst_n;
    logic test;
    logic pol;
    logic hold, sample, force_p, force_n;
    logic [3:0] request;

    int unknown_outputs = 0;
    int checks = 0;
    int changes = 0;
    int seed = SEED;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test    (test),
        .pol     (pol),
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n)
    );

    assign request = {force_n, force_p, sample, hold};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0:       return "hold";
            1:       return "sample";
            2:       return "force_p";
            default: return "force_n";
        endcase
    endfunction

    // Each output is compared alone. $isunknown gave 1 for known values inside a
    // task in Icarus 13, so the reduction xor is compared with x instead.
    task automatic count_unknown(input string when);
        logic [3:0] outputs;
        outputs = request;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            checks = checks + 1;
            if ((^outputs[bit_index]) === 1'bx) begin
                unknown_outputs = unknown_outputs + 1;
                $display("%0.1f us: %s unknown %s", $realtime / 1000.0, output_name(bit_index), when);
            end
        end
    endtask

    function automatic logic random_bit();
        return $random(seed) & 1;
    endfunction

    // random input, unknown in a quarter of the draws
    function automatic logic random_level();
        int draw;
        draw = $random(seed) & 3;
        return draw == 0 ? 1'bx : draw[0];
    endfunction

    logic [3:0] last_request;

    initial begin
        // every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        test = 1'bx;
        pol = 1'bx;
        #(PERIOD);

        // random and unknown inputs with the clock toggling, so that state is loaded
        clk = 1'b0;
        for (int half = 0; half < RANDOM_HALVES; half++) begin
            rst_n = random_bit() ? 1'b1 : 1'bx;
            test = random_level();
            pol = random_level();
            #(HALF / 2.0);
            clk = ~clk;
            #(HALF / 2.0);
        end

        // reset asserted between edges, TEST and POL still unknown
        test = 1'bx;
        pol = 1'bx;
        #(HALF / 3.0);
        rst_n = 1'b0;
        #(1.0);
        count_unknown("1 ns after reset");

        // clock running in reset
        for (int half = 0; half < RESET_HALVES; half++) begin
            #(HALF / 2.0);
            clk = ~clk;
            #(HALF / 2.0);
            count_unknown("in reset");
        end

        // released between edges, random known TEST and POL after it
        #(HALF / 4.0);
        test = random_bit();
        pol = random_bit();
        rst_n = 1'b1;
        last_request = request;
        for (int half = 0; half < RUN_HALVES; half++) begin
            #(HALF / 2.0);
            clk = ~clk;
            #(HALF / 4.0);
            if (half % 8 == 3) begin
                test = random_bit();
                pol = random_bit();
            end
            #(HALF / 4.0);
            count_unknown("after reset");
            if (request !== last_request)
                changes = changes + 1;
            last_request = request;
        end

        // a sequencer that never moved has not shown its outputs after reset
        if (changes < RUN_HALVES / 8) begin
            $display("error: requests changed only %0d times in %0d half periods after reset", changes, RUN_HALVES);
            $fatal(1);
        end
        if (checks != 4 * (1 + RESET_HALVES + RUN_HALVES)) begin
            $display("error: %0d output checks made", checks);
            $fatal(1);
        end

        $display("output checks: %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
