`timescale 1ns/1ps

module loop_model #(
    parameter real A        = 0.25,
    parameter real LEAK     = 0.0,
    parameter real E        = 0.0,
    parameter real VO       = 1.0,
    parameter real SHIFT    = 0.0,
    parameter real VM_START = 0.0,
    // rms of the loop's own error a update, drawn from SEED
    parameter real NOISE    = 0.0,
    parameter int  SEED     = 1,
    // 1: A is the coefficient at rest and scales with C1 + C2 = 2 C0 / (1 - x^2)
    parameter bit  SCALE_WITH_X = 1'b0
) (
    input  logic hold,
    input  logic sample,
    input  logic force_p,
    input  logic force_n,
    input  real  x,
    output real  vm
);

    // direction of the electrostatic pull left by the last FORCE, and the one that
    // the SAMPLE under way reads
    real pull;
    real read_pull;
    real a;
    real error;
    bit  sampling;
    integer seed;

    initial begin
        vm        = VM_START;
        pull      = 0.0;
        read_pull = 0.0;
        sampling  = 1'b0;
        seed      = SEED;
    end

    // Edges are taken from known levels only, because the x to 0 step of the
    // requests at time 0 is a negedge too and would take a spurious update.
    always @(posedge force_p) if (force_p === 1'b1) pull = 1.0;
    always @(posedge force_n) if (force_n === 1'b1) pull = -1.0;

    // The first FORCE of a test frame rises at the edge where the SAMPLE before it
    // ends, so the pull is taken when SAMPLE starts and not when it ends.
    always @(posedge sample) begin
        if (sample === 1'b1) begin
            sampling  = 1'b1;
            read_pull = pull;
            pull      = 0.0;
        end
    end

    // one bridge update per SAMPLE, with x as it stands at the end of SAMPLE
    always @(negedge sample) begin
        if (sampling && sample === 1'b0) begin
            a        = SCALE_WITH_X ? A / (1.0 - x * x) : A;
            error    = NOISE == 0.0 ? 0.0 : NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
            vm       = (1.0 - LEAK) * vm + a * ((x * VO + read_pull * SHIFT) - vm) + E + error;
            sampling = 1'b0;
        end
    end

endmodule
