// Stand-in cell models for the cell search, written for this test
module sg13g2_inv_16 (Y, A);
    output Y;
    input  A;
    assign Y = ~A;
endmodule
module sg13g2_inv_1 (Y, A);
    output Y;
    input  A;
    assign Y = ~A;
endmodule
module sg13g2_nand2b_1 (Y, A_N, B);
    output Y;
    input  A_N, B;
    assign Y = ~(~A_N & B);
endmodule
