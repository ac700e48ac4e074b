`timescale 1ns/1ps

module tester_tb #(
    parameter real A            = 0.25,
    parameter real SHIFT        = 17.27e-3,
    parameter real READ_NOISE   = 0.0,
    parameter real UPDATE_NOISE = 0.0,
    parameter int  PARTS        = 1,
    parameter int  REST_PERIODS = 32,
    parameter int  FRAMES       = 28,
    parameter int  READS        = 4,
    parameter int  SEED         = 1
);

    localparam real PERIOD        = 31250.0;
    localparam real READ_LEAD     = 500.0;
    localparam int  FRAME_PERIODS = 8;

    logic   clk;
    logic   rst_n;
    logic   test;
    logic   pol;
    logic   hold;
    logic   sample;
    logic   force_p;
    logic   force_n;
    real    x;
    real    vm;
    integer seed;

    sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .test    (test),
        .pol     (pol),
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n)
    );

    // the loop draws its own noise from a seed of its own
    loop_model #(
        .A     (A),
        .SHIFT (SHIFT),
        .NOISE (UPDATE_NOISE),
        .SEED  (SEED + 1)
    ) model (
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n),
        .x       (x),
        .vm      (vm)
    );

    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // one read of VOUT in HOLD, 0.5 us before CLK falls, with the read's own noise
    task automatic read_held(input string kind, input int part, input int polarity,
                             input int index);
        real noise;
        #(PERIOD / 2 - READ_LEAD);
        noise = READ_NOISE == 0.0 ? 0.0 : READ_NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        $display("%s %0d %0d %0d %.12e", kind, part, polarity, index, vm + noise);
    endtask

    // rest, then test frames with one read in the last HOLD of each
    task automatic one_polarity(input int part, input int polarity);
        repeat (REST_PERIODS) @(posedge clk);
        for (int k = 0; k < READS; k++) begin
            @(posedge clk);
            read_held("rest", part, polarity, k);
        end
        test = 1'b1;
        pol  = polarity[0];
        for (int j = 0; j < FRAMES; j++) begin
            repeat (FRAME_PERIODS) @(posedge clk);
            read_held("frame", part, polarity, j);
        end
        // taken at the end of this frame, which finishes
        test = 1'b0;
    endtask

    initial begin
        clk   = 1'b1;
        rst_n = 1'b0;
        test  = 1'b0;
        pol   = 1'b0;
        x     = 0.0;
        seed  = SEED;
        #(PERIOD / 4) rst_n = 1'b1;
        for (int part = 0; part < PARTS; part++) begin
            one_polarity(part, 0);
            one_polarity(part, 1);
        end
        $display("done");
        $finish;
    end

endmodule
