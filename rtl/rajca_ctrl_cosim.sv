`timescale 1ns / 1ps

// one input and one output vector, as d_cosim bridges them
module rajca_ctrl_cosim (
    input  logic [3:0]  in_bits,
    output logic [33:0] out_bits
);

    rajca_ctrl ctrl (
        .clk    (in_bits[3]),
        .rst_n  (in_bits[2]),
        .dh     (in_bits[1]),
        .dl     (in_bits[0]),
        .track1_n (out_bits[33]),
        .track2_n (out_bits[32]),
        .xfer2  (out_bits[31]),
        .conv1  (out_bits[30]),
        .conv2  (out_bits[29]),
        .dout   (out_bits[28:19]),
        .dvalid (out_bits[18]),
        .raw    (out_bits[17:0])
    );

endmodule
