`timescale 1ns/1ps

module loop_model_top #(
    parameter real A        = 0.25,
    parameter real LEAK     = 0.0,
    parameter real E        = 0.0,
    parameter real VO       = 1.0,
    parameter real SHIFT    = 0.0,
    parameter real VM_START = 0.0,
    parameter real X_START  = 0.25,
    parameter real X_STOP   = 0.25,
    parameter real X_STEP   = 0.0,
    parameter int  CYCLES   = 100,
    parameter bit  TEST     = 1'b0,
    parameter bit  POL      = 1'b0
);

    localparam real PERIOD    = 31250.0;
    localparam real READ_LEAD = 500.0;
    localparam real RESET     = 2000.0;

    logic clk;
    logic rst_n;
    logic hold;
    logic sample;
    logic force_p;
    logic force_n;
    real  x;
    real  vm;

    sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .test    (TEST),
        .pol     (POL),
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n)
    );

    loop_model #(
        .A            (A),
        .LEAK         (LEAK),
        .E            (E),
        .VO           (VO),
        .SHIFT        (SHIFT),
        .VM_START     (VM_START),
        .SCALE_WITH_X (1'b1)
    ) model (
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n),
        .x       (x),
        .vm      (vm)
    );

    initial begin
        clk   = 1'b1;
        rst_n = 1'b0;
        x     = X_START;
        #(RESET) rst_n = 1'b1;
    end

    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // reads in HOLD
    initial begin
        #(PERIOD / 2 - READ_LEAD);
        forever begin
            $display("read %.1f %.6f %.12e", $realtime, x, vm);
            #(PERIOD);
        end
    end

    // The SAMPLE that ends at a rising edge still reads the old x, so x steps a
    // few microseconds into the HOLD that follows, before the next SAMPLE.
    localparam real STEP_DELAY = 4000.0;

    int  cycle = 0;
    int  point = 0;
    real next;

    always @(posedge clk) begin
        cycle = cycle + 1;
        if (cycle % CYCLES == 0) begin
            point = point + 1;
            next  = X_START + point * X_STEP;
            if (X_STEP == 0.0 || (X_STEP > 0.0 ? next > X_STOP + 1e-9 : next < X_STOP - 1e-9)) begin
                $display("done");
                $finish;
            end
            #(STEP_DELAY) x = next;
        end
    end

endmodule
