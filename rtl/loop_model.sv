`timescale 1ns/1ps

module loop_model #(
    parameter real A        = 0.25,
    parameter real LEAK     = 0.0,
    parameter real E        = 0.0,
    parameter real VO       = 1.0,
    parameter real SHIFT    = 0.0,
    parameter real VM_START = 0.0
) (
    input  logic hold,
    input  logic sample,
    input  logic force_p,
    input  logic force_n,
    input  real  x,
    output real  vm
);

    // direction of the electrostatic pull that the next SAMPLE reads
    real pull;

    initial begin
        vm   = VM_START;
        pull = 0.0;
    end

    always @(posedge force_p) pull = 1.0;
    always @(posedge force_n) pull = -1.0;

    // one bridge update per SAMPLE
    always @(negedge sample) begin
        vm   = (1.0 - LEAK) * vm + A * ((x * VO + pull * SHIFT) - vm) + E;
        pull = 0.0;
    end

endmodule
