module gate_sample (
    input  logic CLK,
    input  logic PD,
    output logic Y
);
    logic stop_n;

    sg13g2_nand2b_1 stop (
        .Y   (stop_n),
        .A_N (PD),
        .B   (CLK)
    );

    sg13g2_inv_1 driver (.Y (Y), .A (stop_n));

    // sg13g2_inv_16 in a comment is no instance
endmodule
