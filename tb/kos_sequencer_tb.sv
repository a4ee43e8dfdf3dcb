// ------------------------------------------------------------------
// kos_sequencer_tb.sv   wake-up sequencer around the real-number model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module kos_sequencer_tb;

    localparam real PERIOD    = 28.409;
    localparam real SETTLE    = 2.0;
    localparam int  SYNC      = 2;
    localparam int  N_BIAS    = 16;
    localparam int  N_FLUSH   = 4;
    localparam real AMPLITUDE = 0.3;
    localparam real TONE_HZ   = 35.2e6 * 7 / 256;

    logic       CLK = 1'b0;
    logic       PD;
    real        X   = 0.0;
    logic       Y1;
    logic [6:0] T;
    logic       BIAS_EN;
    logic       CLK_EN;
    logic       INT_RST;
    logic       VALID;
    logic       D1;
    logic [2:0] D2;

    kos_model model (
        .CLK (CLK),
        .RST (INT_RST),
        .X   (X),
        .Y1  (Y1),
        .T   (T)
    );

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

    int failures = 0;
    int checks   = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("sequencer: %0.2f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------
    // Clock and input tone
    // ------------------------------------------------------------------

    bit clock_on = 1'b1;

    always #(PERIOD / 2) if (clock_on) CLK = !CLK;

    // X changes in P1 and the model takes it at the rising edge.
    always @(negedge CLK)
        X = AMPLITUDE * $sin(2.0 * 3.14159265358979 * TONE_HZ * $realtime * 1e-9);

    // ------------------------------------------------------------------
    // Expected sequence
    // ------------------------------------------------------------------

    // rises counts the rising CLK edges since PD fell. When PD falls in the
    // CLK-high phase, the power-down gate passes a short first edge, so
    // BIAS_EN may come one edge early. The later counts run from BIAS_EN.
    int   rises;
    int   bias_rise;
    bit   released_high;
    logic y1_fall;
    logic [6:0] t_fall;
    bit   after_rise;

    logic       bias_seen, clk_en_seen, int_rst_seen, valid_seen, d1_seen;
    logic [2:0] d2_seen;

    function automatic logic [2:0] ones(input logic [6:0] code);
        ones = '0;
        for (int i = 0; i < 7; i++)
            ones = ones + 3'(code[i]);
    endfunction

    task automatic expect_value(input string name, input logic [2:0] value, input logic [2:0] wanted);
        checks++;
        if (value !== wanted)
            fail($sformatf("%s is %0b, expected %0b (edge %0d after PD fell)", name, value, wanted, rises));
    endtask

    task automatic expect_reset(input string when);
        checks++;
        if (BIAS_EN !== 1'b0 || CLK_EN !== 1'b0 || INT_RST !== 1'b1 || VALID !== 1'b0
            || D1 !== 1'b0 || D2 !== 3'd0)
            fail($sformatf("%s: outputs BIAS_EN %b CLK_EN %b INT_RST %b VALID %b D1 %b D2 %b, not at reset",
                           when, BIAS_EN, CLK_EN, INT_RST, VALID, D1, D2));
    endtask

    task automatic keep_seen;
        bias_seen    = BIAS_EN;
        clk_en_seen  = CLK_EN;
        int_rst_seen = INT_RST;
        valid_seen   = VALID;
        d1_seen      = D1;
        d2_seen      = D2;
    endtask

    always @(negedge PD) begin
        rises         = 0;
        bias_rise     = 0;
        released_high = CLK;
    end

    always @(PD)
        after_rise = 1'b0;

    always @(posedge PD) begin
        #1 expect_reset("1 ns after PD rose");
    end

    // Latch outputs of the preceding falling edge
    always @(negedge CLK) begin
        #1;
        y1_fall = Y1;
        t_fall  = T;
    end

    // ------------------------------------------------------------------
    // Checks after every rising edge
    // ------------------------------------------------------------------

    always @(posedge CLK) begin
        logic       y1_taken;
        logic [6:0] t_taken;
        int         run;

        y1_taken = y1_fall;
        t_taken  = t_fall;
        if (!PD)
            rises++;
        #SETTLE;

        if (PD) begin
            expect_reset("PD high");
        end else begin
            // Synchroniser
            checks++;
            if (bias_rise == 0 && BIAS_EN === 1'b1) begin
                bias_rise = rises;
                if (rises != SYNC && !(released_high && rises == SYNC - 1))
                    fail($sformatf("BIAS_EN rose at edge %0d after PD fell, expected %0d", rises, SYNC));
            end else if (bias_rise == 0 && (BIAS_EN !== 1'b0 || rises >= SYNC)) begin
                fail($sformatf("BIAS_EN is %b at edge %0d after PD fell", BIAS_EN, rises));
            end else if (bias_rise != 0 && BIAS_EN !== 1'b1) begin
                fail($sformatf("BIAS_EN fell at edge %0d after PD fell", rises));
            end
            expect_value("CLK_EN", CLK_EN, BIAS_EN);

            // Bias wait and flush, counted in edges of the gated clock
            run = bias_rise == 0 ? 0 : rises - bias_rise;
            expect_value("INT_RST", INT_RST, run < N_BIAS);
            expect_value("VALID", VALID, run >= N_BIAS + N_FLUSH);

            // Output register
            if (run >= 1) begin
                expect_value("D1", D1, y1_taken);
                expect_value("D2", D2, ones(t_taken));
            end else begin
                expect_value("D1", D1, 1'b0);
                expect_value("D2", D2, 3'd0);
            end
        end
        keep_seen();
        after_rise = 1'b1;
    end

    // Nothing moves between rising edges while PD stays put
    always @(negedge CLK) begin
        bit pd_before;
        pd_before = PD;
        #SETTLE;
        if (after_rise && PD == pd_before) begin
            checks++;
            if (BIAS_EN !== bias_seen || CLK_EN !== clk_en_seen || INT_RST !== int_rst_seen
                || VALID !== valid_seen || D1 !== d1_seen || D2 !== d2_seen)
                fail("an output moved at the falling edge");
        end
    end

    // The clock inside kos_digital stands still in power-down, because its
    // flops would draw current there. PD may still cut a high phase short.
    int stray_edges = 0;

    always @(posedge dut.run_clk)
        if (PD === 1'b1)
            stray_edges++;

    // ------------------------------------------------------------------
    // Stimulus coverage
    // ------------------------------------------------------------------

    bit [7:0] codes_seen = '0;
    bit [1:0] d1_levels  = '0;
    int       valid_rises = 0;

    always @(posedge CLK) begin
        #SETTLE;
        if (VALID === 1'b1 && D2 !== 'x) begin
            codes_seen[D2] = 1'b1;
            d1_levels[D1]  = 1'b1;
        end
    end

    always @(posedge VALID)
        valid_rises++;

    // ------------------------------------------------------------------
    // Scenario helpers
    // ------------------------------------------------------------------

    // Each wait ends at a given offset into the CLK-high or CLK-low phase.
    task automatic into_high(input real offset);
        @(posedge CLK);
        #offset;
    endtask

    task automatic into_low(input real offset);
        @(negedge CLK);
        #offset;
    endtask

    task automatic wake_and_convert(input int converting);
        int waited;
        waited = 0;
        while (VALID !== 1'b1 && waited < 40) begin
            @(posedge CLK);
            waited++;
        end
        #SETTLE;
        if (VALID !== 1'b1)
            fail("VALID did not rise within 40 cycles of PD release");
        repeat (converting) @(posedge CLK);
    endtask

    // ------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------

    initial begin
        // Power-up in power-down with CLK running
        PD = 1'b1;
        repeat (5) @(posedge CLK);

        // Wake-up from a release in the CLK-low phase, then conversion
        into_low(5.0);
        PD = 1'b0;
        wake_and_convert(60);

        // PD raised mid-conversion, released again in the CLK-low phase
        into_high(5.0);
        PD = 1'b1;
        repeat (3) @(posedge CLK);
        into_low(9.0);
        PD = 1'b0;
        wake_and_convert(20);

        // PD pulse shorter than a clock, in the CLK-low phase
        into_low(3.0);
        PD = 1'b1;
        #5.0 PD = 1'b0;
        wake_and_convert(20);

        // PD pulse inside one CLK-high phase
        into_high(3.0);
        PD = 1'b1;
        #6.0 PD = 1'b0;
        wake_and_convert(20);

        // CLK stopped in power-down and restarted before PD falls
        into_high(4.0);
        PD = 1'b1;
        @(negedge CLK);
        clock_on = 1'b0;
        repeat (10) begin
            #50.0 expect_reset("CLK stopped in power-down");
        end
        #(PERIOD / 2) clock_on = 1'b1;
        repeat (4) @(posedge CLK);
        into_low(7.0);
        PD = 1'b0;
        wake_and_convert(40);

        // Back to power-down at the end
        into_low(2.0);
        PD = 1'b1;
        repeat (3) @(posedge CLK);

        checks++;
        if (stray_edges != 0)
            fail($sformatf("the internal clock rose %0d times in power-down", stray_edges));
        if (valid_rises != 5)
            fail($sformatf("VALID rose %0d times, 5 wake-ups were run", valid_rises));
        if ($countones(codes_seen) < 5 || d1_levels != 2'b11)
            fail($sformatf("the tone exercised D2 codes %b and D1 levels %b only", codes_seen, d1_levels));

        $display("sequencer: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
