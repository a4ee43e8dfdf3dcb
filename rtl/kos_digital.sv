// ------------------------------------------------------------------
// kos_digital.sv   wake-up sequencer and output register
// ------------------------------------------------------------------

`timescale 1ns / 1ns

module kos_digital #(
    parameter int N_BIAS  = 16,
    parameter int N_FLUSH = 4
) (
    input  logic       CLK,
    input  logic       PD,
    input  logic       Y1,
    input  logic [6:0] T,
    output logic       BIAS_EN,
    output logic       CLK_EN,
    output logic       INT_RST,
    output logic       VALID,
    output logic       D1,
    output logic [2:0] D2
);

    localparam int LAST        = N_BIAS + N_FLUSH - 1;
    localparam int COUNT_WIDTH = $clog2(LAST + 1);

    logic                   run_clk_n;
    logic                   run_clk;
    logic                   sync_meta;
    logic                   sync_enable;
    logic                   gated_clk;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             ones;

    // ------------------------------------------------------------------
    // Clock stop in power-down
    // ------------------------------------------------------------------

    // CLK keeps running in power-down, and clocking the synchroniser and
    // the clock gate there drew 1.8 uA at fast. The first edge after PD
    // falls can be short. Only the first synchroniser flop can be upset by
    // it, because the second one then still samples a settled zero.
    sg13g2_nand2b_1 power_down_stop (
        .Y   (run_clk_n),
        .A_N (PD),
        .B   (CLK)
    );

    sg13g2_inv_1 run_clock_driver (
        .Y (run_clk),
        .A (run_clk_n)
    );

    // ------------------------------------------------------------------
    // PD release synchroniser
    // ------------------------------------------------------------------

    always_ff @(posedge run_clk or posedge PD) begin
        if (PD) begin
            sync_meta   <= 1'b0;
            sync_enable <= 1'b0;
        end else begin
            sync_meta   <= 1'b1;
            sync_enable <= sync_meta;
        end
    end

    assign BIAS_EN = sync_enable;
    assign CLK_EN  = sync_enable;

    // ------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------

    // Every flop below releases PD while gated_clk is stopped, so only the
    // synchroniser sees an asynchronous reset release.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (run_clk),
        .GATE (sync_enable)
    );

    // ------------------------------------------------------------------
    // Wake-up counter
    // ------------------------------------------------------------------

    always_ff @(posedge gated_clk or posedge PD) begin
        if (PD) begin
            count   <= '0;
            INT_RST <= 1'b1;
            VALID   <= 1'b0;
        end else begin
            if (count != COUNT_WIDTH'(LAST))
                count <= count + 1'b1;
            INT_RST <= count < COUNT_WIDTH'(N_BIAS - 1);
            VALID   <= count == COUNT_WIDTH'(LAST);
        end
    end

    // ------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------

    // A bubble in T still gives the number of ones, never a wrapped code.
    always_comb begin
        ones = '0;
        for (int i = 0; i < 7; i++)
            ones = ones + 3'(T[i]);
    end

    always_ff @(posedge gated_clk or posedge PD) begin
        if (PD) begin
            D1 <= 1'b0;
            D2 <= '0;
        end else begin
            D1 <= Y1;
            D2 <= ones;
        end
    end

endmodule
