`timescale 1ns/1ps

// d_cosim maps the first instance pin to the most significant bit
module sequencer_cosim (
    input  logic [3:0] din,
    output logic [3:0] dout
);

    sequencer core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .test    (din[2]),
        .pol     (din[3]),
        .hold    (dout[0]),
        .sample  (dout[1]),
        .force_p (dout[2]),
        .force_n (dout[3])
    );

endmodule
