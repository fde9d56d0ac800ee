`timescale 1ns / 1ps

// one input and one output vector, because vlnggen reorders scalar ports
module qshift_sar_cosim (
    input  logic [3:0]  in_bits,
    output logic [10:0] out_bits
);
    qshift_sar search (
        .clk    (in_bits[0]),
        .rst_n  (in_bits[1]),
        .start  (in_bits[2]),
        .cmp    (in_bits[3]),
        .code   (out_bits[6:0]),
        .cal    (out_bits[7]),
        .clear  (out_bits[8]),
        .done   (out_bits[9]),
        .railed (out_bits[10])
    );
endmodule
