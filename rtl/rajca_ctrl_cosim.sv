`timescale 1ns / 1ps

// one input and one output vector, as d_cosim bridges them; the output vector
// stays within 32 bits because wider Verilator ports reach ngspice out of order,
// so RAW is left out here
module rajca_ctrl_cosim (
    input  logic [3:0]  in_bits,
    output logic [15:0] out_bits
);

    logic [17:0] raw;

    rajca_ctrl ctrl (
        .clk      (in_bits[3]),
        .rst_n    (in_bits[2]),
        .dh       (in_bits[1]),
        .dl       (in_bits[0]),
        .track1_n (out_bits[15]),
        .track2_n (out_bits[14]),
        .xfer2    (out_bits[13]),
        .conv1    (out_bits[12]),
        .conv2    (out_bits[11]),
        .dout     (out_bits[10:1]),
        .dvalid   (out_bits[0]),
        .raw      (raw)
    );

endmodule
