// ------------------------------------------------------------------
// kos_reset_tb.sv   kos_digital outputs known after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module kos_reset_tb;

    localparam real PERIOD = 28.409;

    logic       CLK;
    logic       PD;
    logic       Y1;
    logic [6:0] T;
    logic       BIAS_EN;
    logic       CLK_EN;
    logic       INT_RST;
    logic       VALID;
    logic       D1;
    logic [2:0] D2;

    int unknowns = 0;
    int checks   = 0;

    kos_digital dut (
        .CLK     (CLK),
        .PD      (PD),
        .Y1      (Y1),
        .T       (T),
        .BIAS_EN (BIAS_EN),
        .CLK_EN  (CLK_EN),
        .INT_RST (INT_RST),
        .VALID   (VALID),
        .D1      (D1),
        .D2      (D2)
    );

    // ------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------

    // A known bit off its reset value counts as well, because the row holds
    // every output to its reset value.
    task automatic expect_bit(input string name, input logic value, input logic reset_value,
                              input string when);
        checks++;
        if (value !== reset_value) begin
            unknowns++;
            $display("reset: %s is %b, not %b, %s (%0.1f ns)", name, value, reset_value, when, $realtime);
        end
    endtask

    task automatic expect_reset(input string when);
        expect_bit("BIAS_EN", BIAS_EN, 1'b0, when);
        expect_bit("CLK_EN",  CLK_EN,  1'b0, when);
        expect_bit("INT_RST", INT_RST, 1'b1, when);
        expect_bit("VALID",   VALID,   1'b0, when);
        expect_bit("D1",      D1,      1'b0, when);
        for (int i = 0; i < 3; i++)
            expect_bit($sformatf("D2[%0d]", i), D2[i], 1'b0, when);
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    initial begin
        // Power-up: every input unknown, then PD with CLK still unknown
        CLK = 1'bx;
        PD  = 1'bx;
        Y1  = 1'bx;
        T   = 'x;
        #5 PD = 1'b1;
        #1 expect_reset("PD asserted at power-up, CLK unknown");

        // CLK starts while the latches are still undecided
        #5 CLK = 1'b0;
        repeat (8) begin
            cycles(1);
            expect_reset("PD high, CLK running, Y1 and T unknown");
        end

        // A whole wake-up, then PD in the CLK-high phase
        Y1 = 1'b1;
        T  = 7'b0011111;
        #3 PD = 1'b0;
        cycles(30);
        // The next case needs a converting design, so a failed wake-up counts.
        if (VALID !== 1'b1 || D1 !== 1'b1 || D2 !== 3'd5) begin
            unknowns++;
            $display("reset: not converting before the second reset, VALID %b D1 %b D2 %b", VALID, D1, D2);
        end
        #(PERIOD / 2) CLK = 1'b1;
        #2 PD = 1'b1;
        Y1 = 1'bx;
        T  = 'x;
        #1 expect_reset("PD asserted while converting, CLK high");
        #(PERIOD / 2) CLK = 1'b0;
        cycles(4);
        expect_reset("PD high after a conversion, Y1 and T unknown");

        // PD in the CLK-low phase, then CLK unknown
        PD = 1'b0;
        Y1 = 1'b0;
        T  = 7'b0000111;
        cycles(30);
        #5 PD = 1'b1;
        #1 expect_reset("PD asserted while converting, CLK low");
        CLK = 1'bx;
        #50 expect_reset("PD high, CLK unknown");

        $display("reset: %0d output bits checked", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
